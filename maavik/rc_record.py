"""Receive figures of the drawn blocks extracted with capacitance only against RC.

Both configurations extract lna_core, lna_bias and st_switch themselves, finger by
finger, so the only difference between the two runs is the wiring resistance.
With --threshold the self-test threshold search runs under both instead.
"""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

CONFIGS = {"c": "benches/wiring_c.toml", "rc": "benches/wiring_rc.toml"}
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
ANTENNAS = ["50", "open"]

# figure, bench, printed name, unit of the change, target on the change
FIGURES = [
    ("noise figure", "lna_noise", "nf_max_db", "dB", 0.05),
    ("M1's gm", "lna_ac", "m1_gm_ms", "%", 2.0),
    ("gain", "lna_ac", "gain_min_db", "dB", None),
]
THRESHOLD_TARGETS_DB = {"50": 0.05, "open": 0.1}

LINE = re.compile(r"^(\w+) (\w+): (.*)$", re.M)
PAIR = re.compile(r"(\w+)=([-+0-9.eE]+)(?=,|\s|$)")
THRESHOLD = re.compile(r"^threshold_(\w+)_db = ([-+0-9.eE]+)\s*$", re.M)


class RecordError(RuntimeError):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{what}: {text!r} is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise RecordError(f"{what}: {text!r} is not a finite number")
    return value


def parse_sim(text):
    """Figures that signoff sim printed, keyed by (bench, corner, name)."""
    figures = {}
    for bench, corner, rest in LINE.findall(text):
        for name, value in PAIR.findall(rest):
            figures[bench, corner, name] = number(value, f"{bench} {corner} {name}")
    return figures


def parse_threshold(text, corner):
    found = dict(THRESHOLD.findall(text))
    if corner not in found:
        raise RecordError(f"the threshold search at {corner} gave no threshold:\n{text.strip()[-600:]}")
    return number(found[corner], f"threshold at {corner}")


def change(reference, value, unit):
    if unit == "%":
        if reference == 0:
            raise RecordError("a capacitance-only figure of zero has no relative change")
        return 100.0 * (value - reference) / reference
    return value - reference


def rows(capacitance, resistance, corners):
    """Per corner and figure: capacitance-only, RC, change, target and whether it holds."""
    table = []
    for corner in corners:
        for label, bench, name, unit, target in FIGURES:
            key = (bench, corner, name)
            for figures, config in ((capacitance, "capacitance-only"), (resistance, "RC")):
                if key not in figures:
                    raise RecordError(f"the {config} run gave no {name} from bench {bench} at {corner}")
            moved = change(capacitance[key], resistance[key], unit)
            held = None if target is None else abs(moved) <= target
            table.append((corner, label, capacitance[key], resistance[key], moved, unit, target, held))
    return table


def threshold_rows(capacitance, resistance, corners, antennas):
    table = []
    for corner in corners:
        for antenna in antennas:
            key = (corner, antenna)
            for figures, config in ((capacitance, "capacitance-only"), (resistance, "RC")):
                if key not in figures:
                    raise RecordError(f"the {config} threshold search gave no figure at {corner}, antenna {antenna}")
            moved = resistance[key] - capacitance[key]
            target = THRESHOLD_TARGETS_DB[antenna]
            table.append((corner, f"threshold, antenna {antenna}", capacitance[key], resistance[key], moved, "dB",
                          target, abs(moved) <= target))
    return table


def format_table(table):
    lines = ["| Corner | Figure | Capacitance-only | RC | Change | Target | Held |", "|---|---|---|---|---|---|---|"]
    for corner, label, reference, value, moved, unit, target, held in table:
        bound = "" if target is None else f"within {target:g} {unit}"
        verdict = "" if held is None else ("yes" if held else "no")
        lines.append(f"| {corner} | {label} | {reference:.3f} | {value:.3f} | {moved:+.3f} {unit} | {bound} | {verdict} |")
    return "\n".join(lines)


def run(command):
    done = subprocess.run(command, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def simulate(config, corners, jobs, out):
    command = ["signoff", "sim", CONFIGS[config], "lna_ac", "lna_noise", "--corner", ",".join(corners),
               "-j", str(jobs), "--out", f"{out}/{config}"]
    code, text = run(command)
    print(text.strip())
    if code != 0:
        raise RecordError(f"{' '.join(command)} exited with {code}")
    return parse_sim(text)


def thresholds(config, corners, antennas, jobs, out):
    def search(setting):
        corner, antenna = setting
        command = ["python3", "-m", "maavik.threshold", "--config", CONFIGS[config], "--corner", corner,
                   "--antenna", antenna, "--out", f"{out}/threshold_{config}"]
        code, text = run(command)
        print(f"{config} {corner} antenna {antenna}:\n{text.strip()}")
        if code != 0:
            raise RecordError(f"{' '.join(command)} exited with {code}")
        return parse_threshold(text, corner)

    settings = [(corner, antenna) for corner in corners for antenna in antennas]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(zip(settings, pool.map(search, settings)))


def names(text, allowed, what):
    chosen = [name for name in text.split(",") if name]
    unknown = [name for name in chosen if name not in allowed]
    if not chosen or unknown:
        raise RecordError(f"{what} {text!r}: each must be one of {', '.join(allowed)}")
    return chosen


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m maavik.rc_record")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--antennas", default=",".join(ANTENNAS), help="for --threshold: 50, open or both")
    parser.add_argument("--threshold", action="store_true", help="the self-test threshold search instead of lna_ac and lna_noise")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default="build/rc_record")
    args = parser.parse_args(argv)
    try:
        corners = names(args.corners, CORNERS, "corners")
        if args.threshold:
            antennas = names(args.antennas, ANTENNAS, "antennas")
            found = {config: thresholds(config, corners, antennas, args.jobs, args.out) for config in CONFIGS}
            table = threshold_rows(found["c"], found["rc"], corners, antennas)
        else:
            found = {config: simulate(config, corners, args.jobs, args.out) for config in CONFIGS}
            table = rows(found["c"], found["rc"], corners)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(format_table(table))
    missed = [f"{corner} {label}" for corner, label, *_, held in table if held is False]
    if missed:
        print(f"targets missed: {', '.join(missed)}")
        return 1
    print("every target held")
    return 0


if __name__ == "__main__":
    sys.exit(main())
