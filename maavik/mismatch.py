"""Self-test margins under mismatch, from the sample runs of bench selftest.

A sample's comparator input difference at the verdict strobe becomes dB through the
detector slope at the same corner, taken from two runs without mismatch either side of
the target gain, so that sample's threshold lies at target - difference / slope. The
difference is the detector pair's; the comparator's own offset shows only in the verdict.
"""

import argparse
import re
import statistics
import sys
from pathlib import Path

from maavik.ngspice import figures

SAMPLE = re.compile(r"_sample_(\d+)$")


class MismatchError(RuntimeError):
    pass


def read_samples(folder, corner, target):
    """(difference_mv, passed) of every sample run of one corner and target gain."""
    runs = sorted(Path(folder).glob(f"{corner}_target_gain_db_{target}_sample_*"),
                  key=lambda path: int(SAMPLE.search(path.name)[1]))
    if not runs:
        raise MismatchError(f"{folder}: no sample runs at {corner} and target gain {target} dB")
    samples = []
    for run in runs:
        log = run / "command.log"
        if not log.is_file():
            raise MismatchError(f"{run}: no command.log")
        values = figures(log.read_text())
        if "cmp_difference_mv" not in values or "pass" not in values:
            raise MismatchError(f"{log}: no cmp_difference_mv or pass")
        samples.append((values["cmp_difference_mv"], values["pass"] > 0.5))
    return samples


def slope_mv_per_db(measure, target_db, step_db=0.5):
    """Detector slope from measure(gain_db) -> difference_mv at two gains about the target."""
    low, high = measure(target_db - step_db), measure(target_db + step_db)
    slope = (high - low) / (2 * step_db)
    if not slope > 0:
        raise MismatchError(f"the comparator difference does not rise with gain ({low:g} to {high:g} mV)")
    return slope


def summary(samples, slope, must_pass):
    """Pass count, the threshold's sigma and the worst sample's margin, both in dB."""
    if len(samples) < 2:
        raise MismatchError("a sigma needs two samples or more")
    sign = 1 if must_pass else -1
    margins = [sign * difference / slope for difference, _ in samples]
    return {
        "samples": len(samples),
        "passing": sum(passed for _, passed in samples),
        "threshold_sigma_db": statistics.stdev(margins),
        "worst_margin_db": min(margins),
    }


def main(argv=None):
    from maavik.threshold import ThresholdError, run_bench

    parser = argparse.ArgumentParser(prog="python3 -m maavik.mismatch")
    parser.add_argument("folder", help="bench folder of a signoff sim run with samples, spec/selftest")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--target", required=True, help="target gain in dB, as the run folders spell it")
    parser.add_argument("--expect", choices=("pass", "fail"), required=True)
    parser.add_argument("--config", default="benches/design.toml", help="configuration of the runs without mismatch")
    args = parser.parse_args(argv)
    try:
        samples = read_samples(args.folder, args.corner, args.target)
        slope = slope_mv_per_db(
            lambda gain: run_bench(args.config, args.corner, gain, 100, "50", "build/mismatch/slope")[0], float(args.target))
        result = summary(samples, slope, args.expect == "pass")
    except (MismatchError, ThresholdError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{args.corner} at {args.target} dB, self-test must {args.expect}")
    print(f"slope_mv_per_db = {slope:.4f}")
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
