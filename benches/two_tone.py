import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import model  # noqa: E402
from maavik import model_fit, ngspice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
# available power of each tone; the intercept of the transistors moves with level, so two are kept
TONE_LEVELS_DBM = (-45.0, -35.0)
BENCH = """
[[bench]]
name = "two_tone"
command = "python3 benches/two_tone.py"
cell = ["xfmr", "tank_ind", "lna_core", "lna_bias", "mixer_load", "st_switch", "st_detector", "st_comparator"]
"""


def label(level):
    return f"m{abs(level):.0f}" if level < 0 else f"p{level:.0f}"


def transistors(folder):
    lines = []
    for index, level in enumerate(TONE_LEVELS_DBM, 1):
        amplitude = model.emf(level)
        lines += [
            f"xlevel{index} rfin_{index} rfout_{index} vdd_pin receive_path",
            f"vtone_a{index} ant_{index} mid_{index} dc 0 sin(0 {amplitude:.9g} {model.TONES[0]:.6g})",
            f"vtone_b{index} mid_{index} 0 dc 0 sin(0 {amplitude:.9g} {model.TONES[1]:.6g})",
            f"rant_{index} ant_{index} rfin_{index} 50",
        ]
    nodes = " ".join(f"v(rfout_{i})" for i in range(1, len(TONE_LEVELS_DBM) + 1))
    stop = model.TWO_TONE_SETTLE + model.TWO_TONE_WINDOW
    step = model.PERIOD / model.STEPS_PER_PERIOD
    deck = model.preamble("two_tone: transistors, 2.44 and 2.48 ghz") + model.receive_path() + "\n".join(lines + [
        ".option method=trap",
        ".control",
        f"save {nodes}",
        f"tran {step:.6e} {stop:.6e} 0 {step:.6e}",
        f"wrdata two_tone_transistors.txt {nodes}",
        ".endc",
        ".end",
        "",
    ])
    ngspice.run(deck, folder, "two_tone_transistors")
    time, signals = model_fit.read_waveform(folder / "two_tone_transistors.txt", len(TONE_LEVELS_DBM))
    return [model.two_tone(time, signal, level, model.TWO_TONE_SETTLE, stop) for level, signal in zip(TONE_LEVELS_DBM, signals)]


def bench():
    folder = Path(os.environ["SIGNOFF_DIR"])
    if os.environ.get("SIGNOFF_CORNER") != "tt":
        raise ngspice.SimulationError("the two-tone record is taken at tt only")

    sides = transistors(folder)

    ports = model.small_signal(folder)
    (levels, rfin, rfout), _ = model.sweep(folder)
    fit = model_fit.fit(levels, rfin, rfout)
    _, _, model_sides = model.model_run(folder, model.model_card(fit, ports, ports["en"]), fit.iip3_dbm - model.TWO_TONE_BACKOFF_DB)
    model_iip3 = min(model_sides)

    print(f"model_iip3_dbm = {model_iip3:.3f}")
    for level, (lower, upper) in zip(TONE_LEVELS_DBM, sides):
        name = label(level)
        print(f"transistors_{name}_lower_dbm = {lower:.3f}")
        print(f"transistors_{name}_upper_dbm = {upper:.3f}")
        print(f"transistors_{name}_asymmetry_db = {upper - lower:.3f}")
        print(f"model_over_worse_side_{name}_db = {model_iip3 - min(lower, upper):.3f}")


def record(config, out):
    out = out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    private = out / "two_tone.toml"
    private.write_text(Path(config).read_text() + BENCH)
    command = ["signoff", "sim", str(private), "two_tone", "--corner", "tt", "--out", str(out / "run")]
    return subprocess.run(command, cwd=ROOT).returncode


def main(argv=None):
    if "SIGNOFF_DIR" in os.environ:
        try:
            bench()
        except (ngspice.SimulationError, model_fit.FitError) as error:
            print(f"two_tone: {error}", file=sys.stderr)
            return 1
        return 0
    parser = argparse.ArgumentParser(prog="python3 benches/two_tone.py")
    parser.add_argument("--config", default="signoff/maavik.toml")
    parser.add_argument("--out", type=Path, default=Path("build/two_tone"))
    args = parser.parse_args(argv)
    return record(args.config, args.out)


if __name__ == "__main__":
    sys.exit(main())
