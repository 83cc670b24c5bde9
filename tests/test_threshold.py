import math

import pytest

from maavik import threshold


def detector_difference(gain_db, threshold_db=16.0, scale_mv=1.2):
    return scale_mv * (10 ** (gain_db / 10) - 10 ** (threshold_db / 10))


def test_secant_is_exact_for_a_square_law_detector():
    first = (14.5, detector_difference(14.5))
    second = (17.5, detector_difference(17.5))
    assert threshold.next_gain(first, second) == pytest.approx(16.0, abs=1e-9)
    assert threshold.next_gain(second, first) == pytest.approx(16.0, abs=1e-9)


def test_search_finds_an_offset_threshold():
    gain, _ = threshold.search(lambda g: (detector_difference(g, threshold_db=15.3) + 0.01 * math.sin(g), 0))
    assert gain == pytest.approx(15.3, abs=0.05)


def test_parse_reads_the_bench_line():
    text = "selftest tt target_gain_db=14.5: shunt_length_um=3.7, gain_set_db=14.5, cmp_difference_mv=-8.4455, pass=0, done=1\n"
    assert threshold.parse(text) == (-8.4455, 0.0)


def test_parse_fails_without_a_verdict():
    with pytest.raises(threshold.ThresholdError):
        threshold.parse("selftest tt: the command of bench selftest exited with 1\n")


def test_flat_difference_fails():
    with pytest.raises(threshold.ThresholdError):
        threshold.next_gain((14.5, 3.0), (17.5, 3.0))


def test_tester_period_known_answer():
    assert threshold.tester_period("100") == pytest.approx(10e-9, rel=1e-12)
    assert threshold.tester_period("25") == pytest.approx(40e-9, rel=1e-12)


@pytest.mark.parametrize("mhz", ["", "25MHz", "fast", "nan", "-25", "0", "400", None])
def test_garbled_or_missing_tester_clock_fails(mhz):
    with pytest.raises(threshold.ThresholdError):
        threshold.tester_period(mhz)


def test_antenna_settings():
    assert threshold.antenna_open("50") == 0
    assert threshold.antenna_open("open") == 1


@pytest.mark.parametrize("antenna", ["", "Open", "short", "75", None])
def test_garbled_or_missing_antenna_fails(antenna):
    with pytest.raises(threshold.ThresholdError):
        threshold.antenna_open(antenna)


def test_bench_command_carries_both_settings():
    command = threshold.bench_command("benches/design.toml", "ff_hot", 14.5, "25", "open", "build/x")
    assert command[command.index("--corner") + 1] == "ff_hot"
    settings = [command[i + 1] for i, word in enumerate(command) if word == "--at"]
    assert settings == ["target_gain_db=14.5000", "tester_period=4e-08", "antenna_open=1"]
    assert command[command.index("--out") + 1] == "build/x/ff_hot_25mhz_open"


def test_main_refuses_a_garbled_setting_before_any_run(capsys):
    assert threshold.main(["--tester-mhz", "25MHz"]) == 1
    assert threshold.main(["--antenna", "short"]) == 1
    assert "error" in capsys.readouterr().err
