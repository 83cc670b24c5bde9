import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf


class ExtractionError(ValueError):
    pass


@dataclass(frozen=True)
class TransformerFigures:
    frequency_hz: float
    lp_nh: float
    ls_nh: float
    qp: float
    qs: float
    k: float


def figures_from_z(z, frequency_hz):
    z = np.asarray(z, dtype=complex)
    if z.shape != (2, 2):
        raise ExtractionError(f"expected a 2x2 Z matrix, got shape {z.shape}")
    if not np.all(np.isfinite(z)):
        raise ExtractionError("Z matrix holds a value that is not finite")
    if not frequency_hz > 0:
        raise ExtractionError(f"frequency must be positive, got {frequency_hz}")

    omega = 2 * math.pi * frequency_hz
    for port, zii in ((1, z[0, 0]), (2, z[1, 1])):
        if zii.imag <= 0:
            raise ExtractionError(
                f"winding at port {port} is not inductive at {frequency_hz:g} Hz "
                f"(Im Z{port}{port} = {zii.imag:g} ohm)")

    coupling_squared = z[0, 1].imag * z[1, 0].imag / (z[0, 0].imag * z[1, 1].imag)
    if coupling_squared < 0:
        raise ExtractionError("Im Z12 and Im Z21 differ in sign, so k is undefined")
    k = math.copysign(math.sqrt(coupling_squared), z[0, 1].imag)

    return TransformerFigures(
        frequency_hz=frequency_hz,
        lp_nh=z[0, 0].imag / omega * 1e9,
        ls_nh=z[1, 1].imag / omega * 1e9,
        qp=z[0, 0].imag / z[0, 0].real,
        qs=z[1, 1].imag / z[1, 1].real,
        k=k,
    )


def z_at(network, frequency_hz):
    f = network.f
    if network.nports != 2:
        raise ExtractionError(f"expected a two-port, got {network.nports} ports")
    if len(f) == 0:
        raise ExtractionError("the network holds no frequency points")
    if not np.all(np.isfinite(network.s)):
        raise ExtractionError("the network holds values that are not finite")
    try:
        z = network.z
    except np.linalg.LinAlgError as error:
        raise ExtractionError(f"the network has no Z parameters: {error}") from error
    if not np.all(np.isfinite(z)):
        raise ExtractionError("the network's Z parameters hold values that are not finite")

    # Z is interpolated between the two nearest points, never extrapolated
    tolerance = 1e-9 * frequency_hz
    if frequency_hz < f[0] - tolerance or frequency_hz > f[-1] + tolerance:
        raise ExtractionError(
            f"{frequency_hz:g} Hz lies outside the data, {f[0]:g} to {f[-1]:g} Hz")
    if len(f) == 1:
        return z[0]
    result = np.empty((2, 2), dtype=complex)
    for i in range(2):
        for j in range(2):
            result[i, j] = (np.interp(frequency_hz, f, z[:, i, j].real)
                            + 1j * np.interp(frequency_hz, f, z[:, i, j].imag))
    return result


def extract(network, frequency_hz=2.44e9):
    return figures_from_z(z_at(network, frequency_hz), frequency_hz)


def read_touchstone(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no Touchstone file at {path}")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise ExtractionError(f"cannot read {path} as Touchstone: {error}") from error
    return network


def extract_file(path, frequency_hz=2.44e9):
    return extract(read_touchstone(path), frequency_hz)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m maavik.xfmr_extract",
        description="Lp, Ls, Qp, Qs and k of a transformer from a Touchstone two-port.")
    parser.add_argument("touchstone", help="two-port Touchstone file (.s2p)")
    parser.add_argument("--freq", type=float, default=2.44e9, help="frequency in Hz (default 2.44e9)")
    arguments = parser.parse_args(argv)

    try:
        figures = extract_file(arguments.touchstone, arguments.freq)
    except (OSError, ExtractionError) as error:
        print(f"xfmr_extract: error: {error}", file=sys.stderr)
        return 1

    print(f"Lp_nH = {figures.lp_nh:.6g}")
    print(f"Ls_nH = {figures.ls_nh:.6g}")
    print(f"Qp = {figures.qp:.6g}")
    print(f"Qs = {figures.qs:.6g}")
    print(f"k = {figures.k:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
