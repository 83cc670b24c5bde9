import math
from pathlib import Path

import numpy as np
import pytest

from maavik import model_fit

CASES = Path(__file__).parent / "cases"
LEVELS_DBM = np.array([-45.0, -40.0, -35.0])
TONES = (2.44e9, 2.48e9)
# matched 50 ohm port: the rfin amplitude is half the source emf
COUPLING = 50.0 * 2


def made_up_sweep(a1, a3, levels=LEVELS_DBM, skew=1.0):
    """Phasors of a memoryless cubic under two equal tones, the upper product scaled by skew."""
    amplitude = np.sqrt(COUPLING * model_fit.watts(levels))
    rfin_1 = amplitude * np.exp(0.3j)
    rfin_2 = amplitude * np.exp(-1.1j)
    rfout_1 = a1 * rfin_1 + 0.75 * a3 * (np.abs(rfin_1) ** 2 + 2 * np.abs(rfin_2) ** 2) * rfin_1
    rfout_2 = a1 * rfin_2 + 0.75 * a3 * (np.abs(rfin_2) ** 2 + 2 * np.abs(rfin_1) ** 2) * rfin_2
    lower = 0.75 * a3 * rfin_1 ** 2 * np.conj(rfin_2)
    upper = skew * 0.75 * a3 * rfin_2 ** 2 * np.conj(rfin_1)
    return levels, rfin_1, rfin_2, rfout_1, rfout_2, lower, upper


def intercept_dbm(a1, a3):
    return model_fit.dbm(4 * abs(a1) / (3 * abs(a3)) / COUPLING)


def known_cubic(iip3_dbm=-10.0, phase=1.6):
    # 0.1 v a tone at rfin is -10 dbm available from 50 ohm
    a1 = 13.9 * np.exp(1j * phase)
    volts_squared = COUPLING * float(model_fit.watts(iip3_dbm))
    a3 = -4 * 13.9 / (3 * volts_squared) * np.exp(1j * phase) * np.exp(0.4j)
    return a1, a3


def test_known_cubic_returns_its_iip3():
    a1, a3 = known_cubic()
    fit = model_fit.fit(*made_up_sweep(a1, a3))
    assert intercept_dbm(a1, a3) == pytest.approx(-10.0, abs=1e-9)
    assert fit.iip3_dbm == pytest.approx(-10.0, abs=0.1)
    assert fit.a1 == pytest.approx(a1, rel=1e-3)
    assert fit.lower.slopes == pytest.approx([3.0, 3.0], abs=1e-9)


def test_known_cubic_through_a_waveform():
    # the whole chain: a sampled two-tone waveform through the cubic, then its products
    a1, a3 = 10.0, -4 * 10.0 / (3 * COUPLING * float(model_fit.watts(-5.0)))
    period = 1 / TONES[0]
    time = np.linspace(0, 35e-9, round(35e-9 / period * 64) + 1)
    columns = [[] for _ in model_fit.PHASORS]
    for level in LEVELS_DBM:
        amplitude = math.sqrt(COUPLING * float(model_fit.watts(level)))
        rfin = amplitude * (np.cos(2 * np.pi * TONES[0] * time) + np.cos(2 * np.pi * TONES[1] * time + 0.5))
        rfout = a1 * rfin + a3 * rfin ** 3
        x1, x2, _, _ = model_fit.two_tone_products(time, rfin, TONES, 10e-9, 35e-9, 8e9)
        y1, y2, lower, upper = model_fit.two_tone_products(time, rfout, TONES, 10e-9, 35e-9, 8e9)
        for column, value in zip(columns, (x1, x2, y1, y2, lower, upper)):
            column.append(value)
    fit = model_fit.fit(LEVELS_DBM, *columns)
    assert fit.iip3_dbm == pytest.approx(-5.0, abs=0.1)
    assert abs(fit.a1) == pytest.approx(a1, rel=1e-3)


@pytest.mark.parametrize("sign", [-1, 1])
def test_sign_of_a3_relative_to_a1(sign):
    a1 = 13.9 * np.exp(-2.2j)
    fit = model_fit.fit(*made_up_sweep(a1, sign * 40 * np.exp(-2.2j)))
    assert np.sign(fit.a3_relative.real) == sign
    assert abs(fit.a3_relative.imag) < 1e-6 * abs(fit.a3_relative)


@pytest.mark.parametrize("skew, worse", [(2.0, "upper"), (0.5, "lower")])
def test_worse_product_is_taken_in_either_order(skew, worse):
    a1, a3 = known_cubic()
    fit = model_fit.fit(*made_up_sweep(a1, a3, skew=skew))
    assert fit.worse == worse
    assert fit.iip3_dbm == pytest.approx(min(fit.lower.iip3_dbm, fit.upper.iip3_dbm))
    assert fit.iip3_dbm == pytest.approx(-10.0 - 10 * math.log10(2) * (skew > 1), abs=0.1)
    assert max(fit.lower.iip3_dbm, fit.upper.iip3_dbm) == pytest.approx(-10.0 + 10 * math.log10(2) * (skew < 1), abs=0.1)


@pytest.mark.parametrize("column", [5, 6])
def test_factor_of_two_in_one_product_fails(column):
    # the slopes on either side of the middle level become 4.2 and 1.8
    sweep = list(made_up_sweep(*known_cubic()))
    sweep[column] = sweep[column].copy()
    sweep[column][1] *= 2
    with pytest.raises(model_fit.FitError, match="4.20, 1.80"):
        model_fit.fit(*sweep)


def test_factor_of_two_in_one_source_level_fails():
    sweep = list(made_up_sweep(*known_cubic()))
    sweep[0] = sweep[0].copy()
    sweep[0][2] += 20 * math.log10(2)
    with pytest.raises(model_fit.FitError):
        model_fit.fit(*sweep)


def test_levels_outside_the_cubic_region_fail():
    # a product that rises 2:1, as where a numerical floor or a fifth order term takes over
    levels, rfin_1, rfin_2, rfout_1, rfout_2, lower, upper = made_up_sweep(*known_cubic())
    upper = upper / np.abs(rfin_1) * np.abs(rfin_1[0])
    with pytest.raises(model_fit.FitError, match="3:1"):
        model_fit.fit(levels, rfin_1, rfin_2, rfout_1, rfout_2, lower, upper * 10)


def test_table_round_trip(tmp_path):
    sweep = made_up_sweep(*known_cubic())
    model_fit.write_sweep(tmp_path / "sweep.txt", *sweep)
    read = model_fit.read_sweep(tmp_path / "sweep.txt")
    assert read[0] == pytest.approx(sweep[0])
    for written, back in zip(sweep[1:], read[1:]):
        assert back == pytest.approx(written, rel=1e-8)
    assert model_fit.main([str(tmp_path / "sweep.txt")]) == 0


def test_written_case_reads(capsys):
    # a sweep that bench model wrote at tt, the upper product being the worse
    assert model_fit.main([str(CASES / "model_sweep.txt")]) == 0
    printed = model_fit.report(model_fit.fit(*model_fit.read_sweep(CASES / "model_sweep.txt")))
    assert "worse_product_upper = 1" in printed


@pytest.mark.parametrize("name", ["model_two_levels.txt", "model_nan.txt", "model_falling.txt", "model_garbled.txt",
                                  "model_header.txt", "model_short_row.txt", "model_absent.txt"])
def test_missing_or_garbled_sweep_fails(name, capsys):
    with pytest.raises(model_fit.FitError):
        model_fit.fit(*model_fit.read_sweep(CASES / name))
    assert model_fit.main([str(CASES / name)]) == 1


def test_phasor_of_a_known_tone_on_uneven_steps():
    rng = np.random.default_rng(5)
    period = 1 / 2.44e9
    time = np.sort(np.concatenate([np.linspace(0, 20 * period, 1201), rng.uniform(0, 20 * period, 300)]))
    wave = 0.2 + 0.03 * np.cos(2 * np.pi * 2.44e9 * time - 0.7) + 0.004 * np.cos(2 * np.pi * 7.32e9 * time)
    phasor = model_fit.phasors(time, wave, 2.44e9 * np.arange(1, 5), 8 * period, 20 * period)
    assert phasor[0] == pytest.approx(0.03 * np.exp(-0.7j), abs=1e-6)
    assert abs(phasor[2]) == pytest.approx(0.004, abs=1e-6)


def test_products_off_the_grid_fail():
    time = np.linspace(0, 35e-9, 20000)
    with pytest.raises(model_fit.FitError):
        model_fit.two_tone_products(time, np.cos(time), (2.44e9, 2.44e9), 10e-9, 35e-9, 8e9)


def test_two_tone_intercept():
    # im3 40 db under each output tone at -30 dbm a tone puts the intercept at -10 dbm
    assert model_fit.two_tone_iip3(-30.0, 1.0, 0.01) == pytest.approx(-10.0)
    with pytest.raises(model_fit.FitError):
        model_fit.two_tone_iip3(-30.0, 1.0, 0.0)
