import pytest

from maavik import rc_record

CORNERS = ["tt", "ss_hot"]


def printed(gm, gain, nf, corners=CORNERS):
    lines = []
    for corner in corners:
        lines.append(f"lna_ac {corner}: m1_gm_ms={gm}, gain_min_db={gain}, gain_2g44_db={gain + 0.2}")
        lines.append(f"lna_noise {corner}: nf_max_db={nf}, nf_min_db={nf - 0.03}")
    return "\n".join(lines + ["Not a sign-off. Schematic of mixer_load; runs in build/x/spec"]) + "\n"


def table(capacitance, resistance):
    return {(corner, label): row for row in rc_record.rows(rc_record.parse_sim(capacitance),
                                                             rc_record.parse_sim(resistance), CORNERS)
            for corner, label in [row[:2]]}


def test_parse_reads_the_bench_lines():
    figures = rc_record.parse_sim(printed(67.295, 20.913, 1.618))
    assert figures["lna_ac", "tt", "m1_gm_ms"] == 67.295
    assert figures["lna_noise", "ss_hot", "nf_max_db"] == 1.618
    assert figures["lna_ac", "ss_hot", "gain_min_db"] == 20.913


def test_capacitance_only_and_rc_on_their_sides():
    rows = table(printed(60.0, 21.0, 1.60), printed(57.0, 20.5, 1.70))
    corner, label, reference, value, moved, unit, target, held = rows["tt", "noise figure"]
    assert (reference, value, unit, held) == (1.60, 1.70, "dB", False)
    assert moved == pytest.approx(0.10)
    _, _, reference, value, moved, unit, _, held = rows["ss_hot", "M1's gm"]
    assert (reference, value, unit, held) == (60.0, 57.0, "%", False)
    assert moved == pytest.approx(-5.0)
    assert rows["tt", "gain"][4] == pytest.approx(-0.5)


def test_the_other_order_reverses_the_change():
    rows = table(printed(57.0, 20.5, 1.70), printed(60.0, 21.0, 1.60))
    assert rows["tt", "noise figure"][2:5] == (1.70, 1.60, pytest.approx(-0.10))
    assert rows["tt", "noise figure"][7] is False
    assert rows["ss_hot", "M1's gm"][4] == pytest.approx(100 * 3.0 / 57.0)
    assert rows["ss_hot", "M1's gm"][7] is False


def test_targets_hold_inside_their_bounds():
    rows = table(printed(60.0, 21.0, 1.60), printed(59.0, 20.9, 1.64))
    assert rows["tt", "noise figure"][7] is True
    assert rows["tt", "M1's gm"][7] is True
    assert rows["tt", "gain"][7] is None


def test_missing_figure_fails():
    resistance = printed(57.0, 20.5, 1.70, corners=["tt"]) + "lna_ac ss_hot: m1_gm_ms=57.1, gain_min_db=20.4\n"
    with pytest.raises(rc_record.RecordError, match="RC run gave no nf_max_db from bench lna_noise at ss_hot"):
        table(printed(60.0, 21.0, 1.60), resistance)


def test_failed_run_gives_no_figure():
    resistance = (printed(57.0, 20.5, 1.70, corners=["tt"]) + "lna_ac ss_hot: ngspice stopped: timestep too small\n"
                  + "lna_noise ss_hot: nf_max_db=1.70, nf_min_db=1.67\n")
    with pytest.raises(rc_record.RecordError, match="RC run gave no m1_gm_ms from bench lna_ac at ss_hot"):
        table(printed(60.0, 21.0, 1.60), resistance)


@pytest.mark.parametrize("garbled", ["m1_gm_ms=6.7.2", "m1_gm_ms=--", "m1_gm_ms=e"])
def test_garbled_figure_fails(garbled):
    with pytest.raises(rc_record.RecordError):
        rc_record.parse_sim(f"lna_ac tt: {garbled}, gain_min_db=20.4\n")


def fake_runs(monkeypatch, texts):
    def run(command):
        config = "rc" if "benches/wiring_rc.toml" in command else "c"
        return texts[config]
    monkeypatch.setattr(rc_record, "run", run)


def test_record_exit_codes(monkeypatch, capsys):
    fake_runs(monkeypatch, {"c": (0, printed(60.0, 21.0, 1.60)), "rc": (0, printed(59.5, 20.95, 1.62))})
    assert rc_record.main(["--corners", "tt,ss_hot"]) == 0
    assert "| tt | noise figure | 1.600 | 1.620 | +0.020 dB | within 0.05 dB | yes |" in capsys.readouterr().out

    fake_runs(monkeypatch, {"c": (0, printed(60.0, 21.0, 1.60)), "rc": (0, printed(57.0, 20.5, 1.70))})
    assert rc_record.main(["--corners", "tt,ss_hot"]) == 1
    assert "targets missed" in capsys.readouterr().out

    fake_runs(monkeypatch, {"c": (0, printed(60.0, 21.0, 1.60)), "rc": (0, printed(57.0, 20.5, 1.70, corners=["tt"]))})
    assert rc_record.main(["--corners", "tt,ss_hot"]) == 2

    fake_runs(monkeypatch, {"c": (0, printed(60.0, 21.0, 1.60)), "rc": (1, printed(59.5, 20.95, 1.62))})
    assert rc_record.main(["--corners", "tt,ss_hot"]) == 2


def test_threshold_record(monkeypatch, capsys):
    found = {("c", "50"): 15.91, ("rc", "50"): 15.89, ("c", "open"): 15.38, ("rc", "open"): 14.98}

    def run(command):
        config = "rc" if "benches/wiring_rc.toml" in command else "c"
        antenna = command[command.index("--antenna") + 1]
        corner = command[command.index("--corner") + 1]
        return 0, f"{corner}, tester at 100 MHz, antenna port {antenna}\nthreshold_{corner}_db = {found[config, antenna]:.3f}\n"

    monkeypatch.setattr(rc_record, "run", run)
    assert rc_record.main(["--threshold", "--corners", "tt", "--jobs", "2"]) == 1
    out = capsys.readouterr().out
    assert "| tt | threshold, antenna 50 | 15.910 | 15.890 | -0.020 dB | within 0.05 dB | yes |" in out
    assert "| tt | threshold, antenna open | 15.380 | 14.980 | -0.400 dB | within 0.1 dB | no |" in out


def test_threshold_without_figure_fails():
    with pytest.raises(rc_record.RecordError):
        rc_record.parse_threshold("error: bench selftest gave no verdict\n", "tt")
    with pytest.raises(rc_record.RecordError):
        rc_record.parse_threshold("threshold_tt_db = 15.9x\n", "tt")


@pytest.mark.parametrize("corners", ["", "tt,ff_cold", "TT", "tt;ss_hot"])
def test_unknown_corner_fails(corners):
    assert rc_record.main(["--corners", corners]) == 2
