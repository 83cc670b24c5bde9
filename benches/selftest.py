import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from maavik import ngspice, shunt_search  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
# m1's drain current, read in the tank inductor because the extracted core renames its devices
CHECK = "l.xdut.xtank.ll#branch"

# die defects that the self-test must report as a fail, by the code in parameter defect
NO_DEFECT, DEAD_BIAS, NO_TONE = 0, 1, 2
DEFECTS = {
    NO_DEFECT: "",
    # both bias loops held in their zero-current state, as an unstarted or broken cell leaves them:
    # each gate line shorted to its rail through 10 ohm, since with ideal sources ngspice stopped
    # near the verdict strobe (tt, sample 2) with timestep too small, naming a source's current
    DEAD_BIAS: "rdead_pgate xdut.xbias.pgate vdd 10\nrdead_ngate xdut.xbias.ngate 0 10\n"
               "rdead_pdet xdut.xbias.pdet vdd 10\nrdead_ndet xdut.xbias.ndet 0 10\n",
    NO_TONE: "",
}


def preamble(title, defect):
    return "\n".join([
        title,
        f'.include "{os.environ["SIGNOFF_HEADER"]}"',
        f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
        f'.include "{STDCELLS}"',
        f'.include "{ROOT}/spice/maavik_top.spice"',
        "vdd vdd_pin 0 {vdd}",
        (ROOT / "benches/supply.inc").read_text(),
        DEFECTS[defect],
    ])


def shunt_line(length):
    return "" if length is None else f"xshunt rfout vdd 0 rppd w=10u l={length:.6e} b=0\n"


def ac_gain(folder, length, defect, step):
    # the same devices in the same order as the verdict deck, so the mismatch draw is the same
    deck = preamble("selftest shunt search", defect) + "\n".join([
        "xdut vdd 0 rfin rfout tone st_en cmp_clk cmp_out maavik_top",
        "xmixer rfout vdd 0 mixer_load",
        shunt_line(length),
        "vant ant 0 dc 0 ac 1",
        "rant ant rfin 50",
        "rtone tone 0 50",
        "vst_en st_en 0 0",
        "vcmp_clk cmp_clk 0 0",
        ".control",
        "op",
        f"let check_current = {CHECK}",
        "print check_current",
        "ac lin 1 2.44g 2.44g",
        "let gain_db = vdb(rfout) - vdb(rfin)",
        "print gain_db",
        ".endc",
        ".end",
        "",
    ])
    return ngspice.need(ngspice.run(deck, folder, f"search{step}"), "gain_db", "check_current")


def verdict(folder, length, defect, period, antenna_open):
    tester = (ROOT / "benches/tester.inc").read_text().replace("$ROOT", str(ROOT))
    tone_peak = 0 if defect == NO_TONE else 0.3
    deck = preamble("selftest verdict", defect) + tester + "\n".join([
        "* trapezoidal steps, because gear at 40 steps a period shifts the lna's resonances and read its",
        "* gain up to 0.4 db away from the ac gain that the shunt search sets. At 36 steps a period of the",
        "* tone the detector difference reads at most 0.14 mv (0.014 db at 9.9 mv/db) below a run at 60",
        "* steps and reltol 1e-4 on the 8 samples at tt, and 0.01 mv at ff_hot, at 14.5 db with the drawn",
        "* blocks extracted, for 105 s of cpu (mean, worst 117 s). 30 steps took 96 s but read 0.25 mv",
        "* (0.025 db) below. reltol 3e-3 saved 4% but put the strobe's kick at ff_hot up to 0.34 mv off",
        ".option method=trap reltol=1e-3 klu",
        ".param frame=0",
        f".param tester_period={period:.6g}",
        f".param tone_peak={tone_peak}",
        shunt_line(length),
        "vant ant 0 dc 0",
        # an open port keeps a gigaohm so that rfin still has a dc path
        f"rant ant rfin {'1g' if antenna_open else '50'}",
        ".control",
        f"save v(cmp_clk) v(cmp_out) v(pass_out) v(done_out) v(vdd) v(xdut.det_lna) v(xdut.det_ref) {CHECK}",
        "tran 10p $&tester_end 0 11.38p",
        f"let check_trace = {CHECK}",
        "let check_current = check_trace[0]",
        "let detector_difference = v(xdut.det_lna) - v(xdut.det_ref)",
        "meas tran t_check when v(cmp_clk)=0.6 rise=1",
        "meas tran check_v find detector_difference at=$&t_check",
        "meas tran t_strobe when v(cmp_clk)=0.6 rise=2",
        "meas tran difference_v find detector_difference at=$&t_strobe",
        f"let t_decided = t_check + {period / 2:.6g}",
        "meas tran decided_v find v(cmp_out) at=$&t_decided",
        "let reference_won = decided_v lt 0.5*v(vdd)[0]",
        "let t_kick = t_strobe + 100e-12",
        "meas tran kick_v find detector_difference at=$&t_kick",
        "let cmp_check_mv = check_v*1e3",
        "let cmp_difference_mv = difference_v*1e3",
        "let cmp_kick_mv = (kick_v - difference_v)*1e3",
        "meas tran pass_v find v(pass_out) at=$&tester_verdict",
        "meas tran done_v find v(done_out) at=$&tester_verdict",
        "let pass = pass_v gt 0.5*v(vdd)[0]",
        "let done = done_v gt 0.5*v(vdd)[0]",
        "print check_current cmp_check_mv reference_won cmp_difference_mv cmp_kick_mv pass done",
        ".endc",
        ".end",
        "",
    ])
    names = ("check_current", "cmp_check_mv", "reference_won", "cmp_difference_mv", "cmp_kick_mv", "pass", "done")
    return ngspice.need(ngspice.run(deck, folder, "verdict"), *names)


def setting(name, default):
    text = os.environ.get(f"SIGNOFF_{name.upper()}", str(default))
    try:
        return float(text)
    except ValueError:
        raise ngspice.SimulationError(f"parameter {name} is {text!r}, not a number") from None


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    target = setting("target_gain_db", 0)
    code = setting("defect", NO_DEFECT)
    if code not in DEFECTS:
        raise ngspice.SimulationError(f"unknown defect code {code:g}, not one of {sorted(DEFECTS)}")
    defect = int(code)
    period = setting("tester_period", 10e-9)
    if not 10e-9 <= period <= 100e-9:
        raise ngspice.SimulationError(f"tester_period {period:g} s lies outside the sequencer's 10 to 100 MHz")
    antenna_open = setting("antenna_open", 0)
    if antenna_open not in (0, 1):
        raise ngspice.SimulationError(f"antenna_open is {antenna_open:g}, not 0 (50 ohm) or 1 (open port)")
    steps = iter(range(100))
    checks = []

    def gain_at(length):
        gain, check = ac_gain(folder, length, defect, next(steps))
        checks.append(check)
        return gain

    if target > 0:
        length, gain = shunt_search.search(gain_at, target)
        print(f"shunt_length_um = {length * 1e6:.4f}")
    else:
        length, gain = None, gain_at(None)
    print(f"gain_set_db = {gain:.4f}")

    check, check_difference, reference_won, difference, kick, passed, done = verdict(folder, length, defect, period, bool(antenna_open))
    # a different mismatch draw in the verdict run would make the search meaningless. Two operating
    # points of one draw agree only to the solver's tolerance (the search's reltol of 1e-4; up to
    # 6e-6 over 597 runs), while m1's current differs by some 8% from draw to draw
    if abs(check - checks[-1]) > 1e-4 * abs(checks[-1]) + 1e-12:
        raise ngspice.SimulationError(f"the verdict run drew other mismatch than the search: {check:.9g} A against {checks[-1]:.9g} A")
    print(f"cmp_check_mv = {check_difference:.4f}")
    print(f"reference_won = {reference_won:g}")
    print(f"cmp_difference_mv = {difference:.4f}")
    print(f"cmp_kick_mv = {kick:.4f}")
    print(f"pass = {passed:g}")
    print(f"done = {done:g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, shunt_search.SearchError) as error:
        print(f"selftest: {error}", file=sys.stderr)
        sys.exit(1)
