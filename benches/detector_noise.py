import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from maavik.ngspice import read_wrdata  # noqa: E402

# reference check to verdict strobe: 25 tester cycles
STROBE_GAP_S = {"100mhz": 25 / 100e6, "25mhz": 25 / 25e6}


def strobe_difference(frequency, density, gap):
    """rms of the noise difference between two strobes gap apart, from its one-sided density."""
    weight = 2 * (1 - np.cos(2 * np.pi * frequency * gap))
    return np.sqrt(np.trapezoid(density**2 * weight, frequency))


def main():
    data = read_wrdata(sys.argv[1], 2, error=SystemExit)
    frequency, density = data[:, 0], data[:, 1]
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        sys.exit(f"{sys.argv[1]}: not a noise spectrum")
    for clock, gap in STROBE_GAP_S.items():
        print(f"strobe_difference_uv_{clock} = {strobe_difference(frequency, density, gap) * 1e6:.1f}")


if __name__ == "__main__":
    main()
