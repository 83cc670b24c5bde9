"""Gain and cubic term of the LNA from a single-tone sweep at three or more input levels.

At each level the fundamental phasors X of v(rfin) and Y of v(rfout) obey
Y = a1 X + (3/4) a3 |X|^2 X for a memoryless cubic, so Y/X is a straight line in
|X|^2 whose intercept is a1 and whose slope is (3/4) a3, both complex. IIP3 is the
rfin amplitude sqrt(4 |a1| / (3 |a3|)), given as the available power of the source
that drives rfin to that amplitude.
"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from maavik.ngspice import read_wrdata

COLUMNS = ("source_dbm", "rfin_re", "rfin_im", "rfout_re", "rfout_im")
# the levels' source-to-rfin coupling may drift with level, since zin moves under drive
LEVEL_SPREAD_DB = 1.0


class FitError(ValueError):
    pass


@dataclass
class Fit:
    a1: complex
    a3: complex
    a3_relative: complex
    residual: float
    iip3_v: float
    iip3_dbm: float


def watts(dbm):
    return 1e-3 * 10 ** (np.asarray(dbm, dtype=float) / 10)


def dbm(power):
    return 10 * math.log10(power / 1e-3)


def phasors(time, values, frequencies, start, stop):
    """Amplitude phasors (cos reference) at the given frequencies over start..stop, with dc.

    A least-squares fit on the simulator's own time points, each weighted by the time it
    stands for, so that unequal steps need no interpolation and no window. The window must hold whole
    periods of every frequency for the components to come out free of each other.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise FitError("time and values differ in shape")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise FitError("waveform holds non-finite values")
    if np.any(np.diff(time) <= 0):
        raise FitError("time does not rise")
    slack = 1e-6 * (stop - start)
    inside = (time >= start - slack) & (time <= stop + slack)
    t = time[inside]
    frequencies = np.asarray(frequencies, dtype=float)
    if not stop > start or time[0] > start + slack or time[-1] < stop - slack or len(t) < 4 * len(frequencies) + 2:
        raise FitError(f"waveform does not cover {start:g} to {stop:g} s densely")

    weight = np.empty_like(t)
    weight[1:-1] = (t[2:] - t[:-2]) / 2
    weight[0] = (t[1] - t[0]) / 2
    weight[-1] = (t[-1] - t[-2]) / 2

    angle = 2 * np.pi * np.outer(t, frequencies)
    basis = np.hstack([np.ones((len(t), 1)), np.cos(angle), -np.sin(angle)])
    weighted = basis * weight[:, None]
    solution = np.linalg.solve(weighted.T @ basis, weighted.T @ values[inside])
    count = len(frequencies)
    return solution[1:count + 1] + 1j * solution[count + 1:]


def read_waveform(path, columns):
    """Time and the given number of signals from a wrdata table (t v1 t v2 ...)."""
    data = read_wrdata(path, 2 * columns, error=FitError)
    if data.shape[0] < 2:
        raise FitError(f"{path}: needs at least two time points")
    return data[:, 0], [data[:, 2 * i + 1] for i in range(columns)]


def write_sweep(path, source_dbm, rfin, rfout):
    rows = [" ".join(COLUMNS)]
    for level, x, y in zip(source_dbm, rfin, rfout):
        rows.append(f"{level:.6f} {x.real:.9e} {x.imag:.9e} {y.real:.9e} {y.imag:.9e}")
    Path(path).write_text("\n".join(rows) + "\n")


def read_sweep(path):
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no sweep table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(lines[0]) != COLUMNS:
        raise FitError(f"{path}: header is not '{' '.join(COLUMNS)}'")
    try:
        data = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError as reason:
        raise FitError(f"{path}: unparsable row ({reason})") from None
    if data.ndim != 2 or data.shape[1] != len(COLUMNS):
        raise FitError(f"{path}: every row needs {len(COLUMNS)} numbers")
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


def fit(source_dbm, rfin, rfout):
    source_dbm = np.asarray(source_dbm, dtype=float)
    rfin = np.asarray(rfin, dtype=complex)
    rfout = np.asarray(rfout, dtype=complex)

    # sweep checks
    if not (source_dbm.shape == rfin.shape == rfout.shape and source_dbm.ndim == 1):
        raise FitError("levels, rfin and rfout differ in length")
    if len(source_dbm) < 3:
        raise FitError(f"a cubic and its residual need three levels, the sweep has {len(source_dbm)}")
    if not all(np.all(np.isfinite(column)) for column in (source_dbm, rfin, rfout)):
        raise FitError("sweep holds non-finite values")
    if np.any(np.diff(source_dbm) <= 0):
        raise FitError("source levels do not rise")
    if np.any(np.abs(rfin) == 0):
        raise FitError("a level has no signal at rfin")
    coupling = np.abs(rfin) ** 2 / watts(source_dbm)
    spread = 10 * np.log10(coupling.max() / coupling.min())
    if spread > LEVEL_SPREAD_DB:
        raise FitError(f"rfin does not follow the source levels (spread {spread:.2f} dB)")

    # y/x against |x|^2
    gain = rfout / rfin
    power = np.abs(rfin) ** 2
    basis = np.column_stack([np.ones_like(power), power]).astype(complex)
    (a1, slope), *_ = np.linalg.lstsq(basis, gain, rcond=None)
    a3 = slope * 4 / 3
    if a1 == 0 or a3 == 0:
        raise FitError("fit gives no gain or no cubic term")

    # misfit as a share of the cubic's own gain change at the top level
    misfit = np.abs(gain - basis @ np.array([a1, slope]))
    residual = float(misfit.max() / abs(slope * power.max()))

    iip3_v = math.sqrt(4 * abs(a1) / (3 * abs(a3)))
    iip3_dbm = dbm(iip3_v ** 2 / coupling[0])
    return Fit(complex(a1), complex(a3), complex(a3 * np.conj(a1) / abs(a1)), residual, iip3_v, iip3_dbm)


def two_tone_iip3(source_dbm, fundamental, intermod):
    """IIP3 of one IM3 side from the output fundamental and product, each tone at source_dbm."""
    if not (abs(fundamental) > 0 and abs(intermod) > 0 and math.isfinite(source_dbm)):
        raise FitError("two-tone needs a finite level and non-zero products")
    return source_dbm + 10 * math.log10(abs(fundamental) / abs(intermod))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m maavik.model_fit")
    parser.add_argument("sweep", help="table of source_dbm and the rfin and rfout phasors")
    args = parser.parse_args(argv)
    try:
        result = fit(*read_sweep(args.sweep))
    except FitError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"a1_db = {20 * math.log10(abs(result.a1)):.4f}")
    print(f"a1_deg = {math.degrees(np.angle(result.a1)):.3f}")
    print(f"a3_re = {result.a3_relative.real:.6g}")
    print(f"a3_im = {result.a3_relative.imag:.6g}")
    print(f"fit_residual = {result.residual:.4g}")
    print(f"iip3_fit_dbm = {result.iip3_dbm:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
