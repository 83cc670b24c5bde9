"""Start-up time of the bias loop, judged against its conducting operating point.

The band is taken from a separately solved conducting operating point, never from the
end of the run itself, because a loop stuck at zero current would otherwise settle
within 5% of its own leakage at once.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from maavik.ngspice import read_wrdata

TOLERANCE = 0.05
LEAST_CONDUCTING_A = 1e-3


class StartupError(ValueError):
    pass


def read_reference(path):
    path = Path(path)
    if not path.is_file():
        raise StartupError(f"{path}: no reference current")
    match = re.search(r"=\s*([-+0-9.eE]+)", path.read_text())
    if not match:
        raise StartupError(f"{path}: no 'name = value' line")
    return abs(float(match[1]))


def read_ramp(path):
    """Columns as ngspice's wrdata writes time, v(vdd) and the LNA current: t v t i."""
    data = read_wrdata(path, 4, StartupError)
    time = data[:, 0]
    if len(time) < 2:
        raise StartupError(f"{path}: a single point is no waveform")
    if np.any(np.diff(time) < 0):
        raise StartupError(f"{path}: time runs backwards")
    return time, data[:, 1], np.abs(data[:, 3])


def settle_time(time, supply, current, reference, tolerance=TOLERANCE):
    """Seconds from the supply reaching its final value until the current stays within the band.

    Returns (seconds, settled). A current still outside the band at the end gives the
    whole time after the supply was ready, which is only a lower bound.
    """
    if reference < LEAST_CONDUCTING_A:
        raise StartupError(f"the reference operating point carries {reference:.3g} A, so it is not the conducting one")
    supply_ready = time[np.argmax(supply >= (1 - 1e-5) * supply[-1])]
    outside = np.abs(current - reference) > tolerance * reference
    if outside[-1]:
        return time[-1] - supply_ready, False
    settled = time[np.flatnonzero(outside)[-1] + 1] if outside.any() else time[0]
    return max(0.0, settled - supply_ready), True


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m maavik.startup")
    parser.add_argument("folder", help="run folder holding reference.txt, ramp_fast.txt and ramp_slow.txt")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        reference = read_reference(folder / "reference.txt")
        results = {name: settle_time(*read_ramp(folder / f"ramp_{name}.txt"), reference) for name in ("fast", "slow")}
    except StartupError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    times = {name: seconds for name, (seconds, _) in results.items()}
    for name, (seconds, settled) in results.items():
        if not settled:
            print(f"note: the {name} ramp never stayed within {TOLERANCE:.0%} of {reference * 1e3:.3f} mA, "
                  "so its figure is the whole simulated time after the supply, a lower bound")
        print(f"startup_{name}_us = {seconds * 1e6:.4f}")
    print(f"startup_us = {max(times.values()) * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
