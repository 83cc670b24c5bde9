"""Gain at which the self-test verdict flips, with mismatch off.

Each step runs bench selftest with the tank shunt set to one gain and reads the
comparator input difference at the strobe. The detectors are square-law, so that
difference is close to a straight line in linear gain squared, and a secant on it
finds the zero crossing in a few runs. The tester clock and the antenna port are
settings of the bench, so the same search shows how the threshold moves with them.
"""

import argparse
import math
import re
import subprocess
import sys

FIGURE = re.compile(r"\b(cmp_difference_mv|pass|gain_set_db)=([-+0-9.eE]+)")
ANTENNAS = {"50": 0, "open": 1}
SLOWEST_MHZ, FASTEST_MHZ = 10.0, 100.0


class ThresholdError(RuntimeError):
    pass


def parse(text):
    found = dict(FIGURE.findall(text))
    if "cmp_difference_mv" not in found or "pass" not in found:
        raise ThresholdError(f"bench selftest gave no verdict:\n{text.strip()[-600:]}")
    return float(found["cmp_difference_mv"]), float(found["pass"])


def tester_period(mhz):
    """Clock period in seconds of a tester clock given in MHz."""
    try:
        frequency = float(mhz)
    except (TypeError, ValueError):
        raise ThresholdError(f"tester clock {mhz!r} is not a number of MHz") from None
    if not SLOWEST_MHZ <= frequency <= FASTEST_MHZ:
        raise ThresholdError(f"tester clock {mhz!r} MHz lies outside the sequencer's {SLOWEST_MHZ:g} to {FASTEST_MHZ:g} MHz")
    return 1e-6 / frequency


def antenna_open(antenna):
    """1 for an open antenna port, 0 for the 50 ohm termination."""
    if antenna not in ANTENNAS:
        raise ThresholdError(f"antenna {antenna!r} is neither {' nor '.join(ANTENNAS)}")
    return ANTENNAS[antenna]


def next_gain(first, second):
    """Secant step on (gain_db, difference) points, in gain squared."""
    (gain_1, diff_1), (gain_2, diff_2) = first, second
    if diff_1 == diff_2:
        raise ThresholdError("two gains gave the same comparator difference")
    power_1, power_2 = 10 ** (gain_1 / 10), 10 ** (gain_2 / 10)
    power = power_1 - diff_1 * (power_2 - power_1) / (diff_2 - diff_1)
    if power <= 0:
        raise ThresholdError("the comparator difference does not fall with gain")
    return 10 * math.log10(power)


def bench_command(config, corner, gain_db, mhz, antenna, out):
    return ["signoff", "sim", config, "selftest", "--corner", corner, "--at", f"target_gain_db={gain_db:.4f}",
            "--at", f"tester_period={tester_period(mhz):.6g}", "--at", f"antenna_open={antenna_open(antenna)}",
            "--out", f"{out}/{corner}_{float(mhz):g}mhz_{antenna}"]


def run_bench(config, corner, gain_db, mhz, antenna, out):
    done = subprocess.run(bench_command(config, corner, gain_db, mhz, antenna, out), capture_output=True, text=True)
    return parse(done.stdout + done.stderr)


def search(measure, start=(14.5, 17.5), tolerance_db=0.02, steps=6):
    points = [(gain, measure(gain)[0]) for gain in start]
    for _ in range(steps):
        gain = next_gain(points[-2], points[-1])
        points.append((gain, measure(gain)[0]))
        if abs(points[-1][0] - points[-2][0]) <= tolerance_db:
            return gain, points
    raise ThresholdError(f"no convergence after {steps} steps: {points}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m maavik.threshold")
    parser.add_argument("--config", default="benches/design.toml")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--tester-mhz", default="100", help="tester clock, 10 to 100 MHz")
    parser.add_argument("--antenna", default="50", help="50 for the terminated port, open for none")
    parser.add_argument("--out", default="build/threshold", help="folder for the bench runs")
    args = parser.parse_args(argv)
    try:
        # a garbled setting fails before any run
        tester_period(args.tester_mhz)
        antenna_open(args.antenna)
        gain, points = search(lambda gain_db: run_bench(args.config, args.corner, gain_db, args.tester_mhz, args.antenna, args.out))
    except ThresholdError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for point_gain, difference in points:
        print(f"{args.corner}: gain {point_gain:.3f} dB, comparator difference {difference:+.3f} mV")
    print(f"{args.corner}, tester at {float(args.tester_mhz):g} MHz, antenna port {args.antenna}")
    print(f"threshold_{args.corner}_db = {gain:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
