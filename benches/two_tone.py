import argparse
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from maavik import ngspice  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
# the transistors' own intercept, 1.5 dB inside the specification's -14 dbm, and the model's
# agreement with it
TARGET_DBM = -12.5
MODEL_WITHIN_DB = 0.5
SIDES = ("lower", "upper")


def figures(log):
    """The model bench's printed figures at one corner; every one that the record needs."""
    if not log.is_file():
        raise ngspice.SimulationError(f"{log}: no log, so the model bench did not run")
    values = ngspice.figures(log.read_text())
    names = ["iip3_dbm", "transistor_iip3_dbm", "worse_product_upper"]
    for side in SIDES:
        names += [f"iip3_{side}_dbm"] + [f"im3_slope_{side}_{index}" for index in (1, 2)]
        names += [f"iip3_{side}_level{index}_dbm" for index in (1, 2, 3)]
    return dict(zip(names, ngspice.need(values, *names, source=str(log))))


def table(results):
    lines = ["| Corner | Transistors, lower product | Transistors, upper product | IM3 slopes, worse product | Transistors, worse | Model | Model less transistors |",
             "|---|---|---|---|---|---|---|"]
    for corner, value in results.items():
        worse = "upper" if value["worse_product_upper"] else "lower"
        slopes = f"{value[f'im3_slope_{worse}_1']:.2f}, {value[f'im3_slope_{worse}_2']:.2f}"
        sides = [", ".join(f"{value[f'iip3_{side}_level{index}_dbm']:.2f}" for index in (1, 2, 3)) for side in SIDES]
        lines.append(f"| {corner} | {sides[0]} | {sides[1]} | {slopes} | {value['transistor_iip3_dbm']:.2f} ({worse}) "
                     f"| {value['iip3_dbm']:.2f} | {value['iip3_dbm'] - value['transistor_iip3_dbm']:+.2f} |")
    return lines


def verdicts(results):
    worst = min(results, key=lambda corner: results[corner]["transistor_iip3_dbm"])
    spread = max(abs(value["iip3_dbm"] - value["transistor_iip3_dbm"]) for value in results.values())
    transistors = results[worst]["transistor_iip3_dbm"]
    return [
        f"transistor_iip3_worst_dbm = {transistors:.3f}",
        f"model_against_transistors_worst_db = {spread:.3f}",
        f"transistors at least {TARGET_DBM} dBm at every corner: {'met' if transistors >= TARGET_DBM else 'missed'} (worst at {worst})",
        f"model within {MODEL_WITHIN_DB} dB of the transistors at every corner: {'met' if spread <= MODEL_WITHIN_DB else 'missed'}",
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/two_tone.py")
    parser.add_argument("--config", default="signoff/maavik.toml")
    parser.add_argument("--out", type=Path, default=Path("build/two_tone"))
    parser.add_argument("--jobs", default=str(os.cpu_count() or 1))
    args = parser.parse_args(argv)
    out = args.out.resolve()
    command = ["signoff", "sim", args.config, "model", "--corner", ",".join(CORNERS), "-j", args.jobs, "--out", str(out)]
    run = subprocess.run(command)
    try:
        results = {corner: figures(out / "spec" / "model" / corner / "command.log") for corner in CORNERS}
    except ngspice.SimulationError as error:
        print(f"two_tone: {error}", file=sys.stderr)
        return 1
    print("\n".join(["", "Two-tone IIP3 at 2.44 and 2.48 GHz, dBm, available power a tone, levels -45, -40, -35 dBm"]
                    + table(results) + [""] + verdicts(results)))
    return run.returncode


if __name__ == "__main__":
    sys.exit(main())
