#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/st_sequencer.sv"
# top module and the one figure it prints
BENCHES = {
    "st_sequencer_tb": "failures",
    "st_sequencer_reset_tb": "unknown_outputs",
}
TIME_LIMIT_S = 300
FIGURE = re.compile(r"^\w+ = ")


def run(command, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIME_LIMIT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"logic: {command[0]} did not finish: {error}")
    log.write_text(result.stdout + result.stderr)
    # figures go to stdout once, from main
    for line in (result.stdout + result.stderr).splitlines():
        if not FIGURE.match(line):
            print(line, file=sys.stderr)
    if result.returncode != 0:
        sys.exit(f"logic: {command[0]} exited with {result.returncode}, log in {log}")
    return result.stdout


def figure_of(output, name, bench):
    values = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
    if len(values) != 1:
        sys.exit(f"logic: {bench} printed {name} {len(values)} times instead of once")
    return int(values[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_"))
    folder.mkdir(parents=True, exist_ok=True)
    print(f"logic: builds and logs in {folder}", file=sys.stderr)

    figures = {}
    for bench, name in BENCHES.items():
        program = folder / f"{bench}.vvp"
        run(["iverilog", "-g2012", "-s", bench, "-o", str(program), str(RTL), str(ROOT / f"benches/{bench}.sv")],
            folder / f"{bench}_compile.log")
        output = run(["vvp", "-n", str(program)], folder / f"{bench}.log")
        figures[name] = figure_of(output, name, bench)

    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
