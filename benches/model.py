import math
import os
import resource
import sys
from pathlib import Path

# one blas thread, because sign-off runs a bench at every corner at once
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from maavik import model_fit, ngspice  # noqa: E402
from maavik.noise_figure import noise_figure_db  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FREQUENCY = 2.44e9
PERIOD = 1 / FREQUENCY
SOURCE_OHM = 50.0

# available power of each of two tones, inside the region where im3 rises 3:1. With the
# detector cut off, the products at -55 dbm a tone lie near -115 dbc, where the transient's own
# error floor moves them, so the levels sit 10 db higher. A circuit whose products leave the
# 3:1 region there is swept again 20 db lower, where a weaker intercept stays clear of the floor
LEVELS_DBM = (-45.0, -40.0, -35.0)
LOWER_LEVELS_DBM = (-65.0, -60.0, -55.0)
STEPS_PER_PERIOD = 64

# two tones 40 mhz apart, so every product falls on a 40 mhz grid that a 25 ns window resolves
TONES = (2.44e9, 2.48e9)
SPACING = TONES[1] - TONES[0]
TWO_TONE_WINDOW = 1 / SPACING
TWO_TONE_SETTLE = 10e-9
TWO_TONE_BACKOFF_DB = 25.0
HIGHEST_PRODUCT = 8e9


def preamble(title):
    return "\n".join([
        title,
        f'.include "{os.environ["SIGNOFF_HEADER"]}"',
        f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
        f'.include "{STDCELLS}"',
        f'.include "{ROOT}/spice/maavik_top.spice"',
        "vdd vdd_pin 0 {vdd}",
        "",
    ])


def receive_path():
    # one copy of the receive set-up of bench lna_ac, with its own bond wire, so that several
    # copies can share one deck and one time step
    return "\n".join([
        ".subckt receive_path rfin rfout vdd_pin",
        (ROOT / "benches/supply.inc").read_text(),
        (ROOT / "benches/receive_load.inc").read_text(),
        ".ends receive_path",
        "",
    ])


def emf(source_dbm):
    return math.sqrt(8 * SOURCE_OHM * model_fit.watts(source_dbm))


def complex_lines(*names):
    lines = []
    for name in names:
        lines += [f"let {name}_re = real({name})", f"let {name}_im = imag({name})", f"print {name}_re {name}_im"]
    return lines


def small_signal(folder):
    deck = preamble("model: transistor gain, ports and noise at 2.44 ghz") + receive_path() + "\n".join([
        "xgain rfin_g rfout_g vdd_pin receive_path",
        "vant_g ant_g 0 dc 0 ac 1",
        "rant_g ant_g rfin_g 50 noisy=0",
        "xout rfin_o rfout_o vdd_pin receive_path",
        "rant_o rfin_o 0 50",
        "iout 0 rfout_o dc 0 ac 1",
        "xload load_rf vdd_pin 0 mixer_load",
        "vload load_rf 0 dc 0 ac 1",
        ".control",
        f"ac lin 1 {FREQUENCY:.6g} {FREQUENCY:.6g}",
        "let gain = v(rfout_g) / v(rfin_g)",
        "let gain_db = vdb(rfout_g) - vdb(rfin_g)",
        "let zin = 50 * v(rfin_g) / (v(ant_g) - v(rfin_g))",
        "let ztotal = v(rfout_o)",
        "let zload = -v(load_rf) / i(vload)",
        "print gain_db",
        *complex_lines("gain", "zin", "ztotal", "zload"),
        f"noise v(rfout_g) vant_g lin 1 {FREQUENCY:.6g} {FREQUENCY:.6g}",
        "setplot noise1",
        "let en = inoise_spectrum",
        "print en",
        ".endc",
        ".end",
        "",
    ])
    names = ["gain_db", "en"] + [f"{name}_{part}" for name in ("gain", "zin", "ztotal", "zload") for part in ("re", "im")]
    values = dict(zip(names, ngspice.need(ngspice.run(deck, folder, "small_signal"), *names)))
    result = {name: complex(values[f"{name}_re"], values[f"{name}_im"]) for name in ("gain", "zin", "ztotal", "zload")}
    result["zout"] = 1 / (1 / result["ztotal"] - 1 / result["zload"])
    result["gain_db"], result["en"] = values["gain_db"], values["en"]
    return result


def two_tone_sources(index, level):
    amplitude = emf(level)
    return [
        f"vtone_a{index} ant_{index} mid_{index} dc 0 sin(0 {amplitude:.9g} {TONES[0]:.6g})",
        f"vtone_b{index} mid_{index} 0 dc 0 sin(0 {amplitude:.9g} {TONES[1]:.6g})",
        f"rant_{index} ant_{index} rfin_{index} 50",
    ]


def products(time, signal, start, stop):
    return model_fit.two_tone_products(time, signal, TONES, start, stop, HIGHEST_PRODUCT)


def sweep(folder, levels):
    lines = []
    for index, level in enumerate(levels, 1):
        lines += [f"xlevel{index} rfin_{index} rfout_{index} vdd_pin receive_path"] + two_tone_sources(index, level)
    nodes = " ".join(f"v(rfin_{i}) v(rfout_{i})" for i in range(1, len(levels) + 1))
    stop = TWO_TONE_SETTLE + TWO_TONE_WINDOW
    step = PERIOD / STEPS_PER_PERIOD
    deck = preamble("model: transistor two-tone sweep at 2.44 and 2.48 ghz") + receive_path() + "\n".join(lines + [
        "* trapezoidal steps, because gear damps the tank and reads the gain low",
        ".option method=trap",
        ".control",
        f"save {nodes}",
        f"tran {step:.6e} {stop:.6e} 0 {step:.6e}",
        f"wrdata sweep_wave.txt {nodes}",
        ".endc",
        ".end",
        "",
    ])
    ngspice.run(deck, folder, "sweep")

    time, signals = model_fit.read_waveform(folder / "sweep_wave.txt", 2 * len(levels))
    columns = [[] for _ in model_fit.PHASORS]
    for index in range(len(levels)):
        rfin_1, rfin_2, _, _ = products(time, signals[2 * index], TWO_TONE_SETTLE, stop)
        rfout_1, rfout_2, lower, upper = products(time, signals[2 * index + 1], TWO_TONE_SETTLE, stop)
        for column, value in zip(columns, (rfin_1, rfin_2, rfout_1, rfout_2, lower, upper)):
            column.append(value)
    columns = [np.array(column) for column in columns]
    model_fit.write_sweep(folder / "sweep.txt", levels, *columns)
    return model_fit.read_sweep(folder / "sweep.txt")


def transistor_fit(folder):
    try:
        return model_fit.fit(*sweep(folder, LEVELS_DBM)), LEVELS_DBM
    except model_fit.RegionError as error:
        print(f"model: {error}; swept again at {LOWER_LEVELS_DBM[0]:g} to {LOWER_LEVELS_DBM[-1]:g} dBm", file=sys.stderr)
        return model_fit.fit(*sweep(folder, LOWER_LEVELS_DBM)), LOWER_LEVELS_DBM


def load_noise(folder, card):
    """Noise of the mixer load behind a silent model, referred to the source emf."""
    deck = preamble("model: noise of the mixer load alone") + "\n".join([
        (ROOT / "benches/supply.inc").read_text(),
        card,
        "nlna rfin rfout 0 lna",
        "xmixer rfout vdd 0 mixer_load",
        "vant ant 0 dc 0 ac 1",
        "rant ant rfin 50 noisy=0",
        ".control",
        f"noise v(rfout) vant lin 1 {FREQUENCY:.6g} {FREQUENCY:.6g}",
        "setplot noise1",
        "let load_en = inoise_spectrum",
        "print load_en",
        ".endc",
        ".end",
        "",
    ])
    return ngspice.need(ngspice.run(deck, folder, "load_noise"), "load_en")[0]


def model_card(fit, ports, en):
    values = {
        "freq": FREQUENCY,
        "zin_re": ports["zin"].real, "zin_im": ports["zin"].imag,
        "zout_re": ports["zout"].real, "zout_im": ports["zout"].imag,
        "zload_re": ports["zload"].real, "zload_im": ports["zload"].imag,
        "a1_mag": abs(fit.a1), "a1_deg": math.degrees(np.angle(fit.a1)),
        "a3_re": fit.a3_relative.real, "a3_im": fit.a3_relative.imag,
        "en": en,
    }
    return ".model lna maavik_lna " + " ".join(f"{name}={value:.9g}" for name, value in values.items())


def model_run(folder, card, tone_dbm):
    stop = TWO_TONE_SETTLE + TWO_TONE_WINDOW
    step = PERIOD / STEPS_PER_PERIOD
    deck = preamble("model: compiled model, gain, noise and two tones") + "\n".join([
        (ROOT / "benches/supply.inc").read_text(),
        card,
        "nlna rfin rfout 0 lna",
        "xmixer rfout vdd 0 mixer_load",
        f"vtone_1 ant mid dc 0 ac 1 sin(0 {emf(tone_dbm):.9g} {TONES[0]:.6g})",
        f"vtone_2 mid 0 dc 0 sin(0 {emf(tone_dbm):.9g} {TONES[1]:.6g})",
        "rant ant rfin 50 noisy=0",
        ".option method=trap",
        ".control",
        f"ac lin 1 {FREQUENCY:.6g} {FREQUENCY:.6g}",
        "let model_gain_db = vdb(rfout) - vdb(rfin)",
        "print model_gain_db",
        f"noise v(rfout) vtone_1 lin 1 {FREQUENCY:.6g} {FREQUENCY:.6g}",
        "setplot noise1",
        "let model_en = inoise_spectrum",
        "print model_en",
        "save v(rfin) v(rfout)",
        f"tran {step:.6e} {stop:.6e} 0 {step:.6e}",
        "wrdata two_tone_wave.txt v(rfin) v(rfout)",
        ".endc",
        ".end",
        "",
    ])
    gain_db, en = ngspice.need(ngspice.run(deck, folder, "model"), "model_gain_db", "model_en")
    time, (_, rfout) = model_fit.read_waveform(folder / "two_tone_wave.txt", 2)
    return gain_db, en, two_tone(time, rfout, tone_dbm, TWO_TONE_SETTLE, stop)


def two_tone(time, rfout, tone_dbm, start, stop):
    """IIP3 of the lower and the upper IM3 product, in dBm."""
    fundamental_1, fundamental_2, lower, upper = products(time, rfout, start, stop)
    return (model_fit.two_tone_iip3(tone_dbm, fundamental_1, lower),
            model_fit.two_tone_iip3(tone_dbm, fundamental_2, upper))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])

    ports = small_signal(folder)
    fit, levels = transistor_fit(folder)
    # the model bench keeps the mixer load, whose noise lna_noise has already counted
    share = load_noise(folder, model_card(fit, ports, 0.0))
    if share >= ports["en"]:
        raise ngspice.SimulationError(f"the mixer load alone gives {share:.3g} V/rtHz, no less than the whole {ports['en']:.3g}")
    card = model_card(fit, ports, math.sqrt(ports["en"] ** 2 - share ** 2))
    (folder / "maavik_lna.model").write_text(card + "\n")

    tone_dbm = fit.iip3_dbm - TWO_TONE_BACKOFF_DB
    model_gain_db, model_en, (iip3_lower, iip3_upper) = model_run(folder, card, tone_dbm)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {
        "iip3_dbm": min(iip3_lower, iip3_upper),
        "gain_error_db": abs(model_gain_db - ports["gain_db"]),
        "transistor_gain_db": ports["gain_db"],
        "model_gain_db": model_gain_db,
        "transistor_iip3_dbm": fit.iip3_dbm,
        "model_over_transistors_db": min(iip3_lower, iip3_upper) - fit.iip3_dbm,
        "zin_re": ports["zin"].real,
        "zin_im": ports["zin"].imag,
        "zout_re": ports["zout"].real,
        "zout_im": ports["zout"].imag,
        "transistor_nf_db": float(noise_figure_db(ports["en"], SOURCE_OHM)),
        "model_nf_db": float(noise_figure_db(model_en, SOURCE_OHM)),
        "lowest_level_dbm": levels[0],
        "cpu_s": cpu.ru_utime + cpu.ru_stime,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("\n".join(model_fit.report(fit)))


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, model_fit.FitError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
