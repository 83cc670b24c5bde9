"""Noise figure from an ngspice .noise run whose source resistor is noiseless.

The source's own share is 4 k T0 Rs at T0 = 290 K, whatever the corner's
temperature, so F = 1 + vn_added^2 / (4 k T0 Rs), where vn_added is ngspice's
inoise_spectrum referred to the source EMF.
"""

import argparse
import sys

import numpy as np

from maavik.ngspice import read_wrdata

BOLTZMANN = 1.380649e-23
T0 = 290.0


class NoiseDataError(ValueError):
    pass


def read_spectrum(path):
    """Frequency and inoise_spectrum, as wrdata writes them."""
    data = read_wrdata(path, 2, NoiseDataError)
    frequency, density = data[:, 0], data[:, 1]
    if not (np.all(frequency > 0) and np.all(density >= 0)):
        raise NoiseDataError(f"{path}: negative frequency or noise")
    return frequency, density


def noise_figure_db(density, source_ohm):
    if source_ohm <= 0:
        raise NoiseDataError("source resistance must be positive")
    source_share = 4 * BOLTZMANN * T0 * source_ohm
    return 10 * np.log10(1 + np.asarray(density) ** 2 / source_share)


def band_figures(frequency, density, source_ohm, low, high):
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if not inside.any():
        raise NoiseDataError(f"no point of the spectrum lies in {low:g} to {high:g} Hz")
    nf = noise_figure_db(density[inside], source_ohm)
    return {"nf_max_db": float(nf.max()), "nf_min_db": float(nf.min())}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m maavik.noise_figure")
    parser.add_argument("spectrum", help="wrdata file of inoise_spectrum")
    parser.add_argument("--rs", type=float, default=50.0, help="source resistance, ohm")
    parser.add_argument("--band", type=float, nargs=2, default=(2.400e9, 2.4835e9), metavar=("LOW", "HIGH"))
    args = parser.parse_args(argv)
    try:
        figures = band_figures(*read_spectrum(args.spectrum), args.rs, *args.band)
    except NoiseDataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
