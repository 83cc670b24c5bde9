import math
from pathlib import Path

import numpy as np
import pytest

from maavik import model_fit

CASES = Path(__file__).parent / "cases"
LEVELS_DBM = np.array([-45.0, -39.0, -33.0])
# matched 50 ohm port: the rfin amplitude is half the source emf
COUPLING = 50.0 * 2


def made_up_sweep(a1, a3, levels=LEVELS_DBM):
    amplitude = np.sqrt(COUPLING * model_fit.watts(levels))
    rfin = amplitude * np.exp(0.3j)
    rfout = a1 * rfin + 0.75 * a3 * np.abs(rfin) ** 2 * rfin
    return levels, rfin, rfout


def intercept_dbm(a1, a3):
    return model_fit.dbm(4 * abs(a1) / (3 * abs(a3)) / COUPLING)


def test_known_cubic_returns_its_iip3():
    # 0.1 v a tone at rfin, -10 dbm available from 50 ohm
    a1 = 13.9 * np.exp(1.6j)
    a3 = -4 * 13.9 / (3 * 0.01) * np.exp(1.6j) * np.exp(0.4j)
    fit = model_fit.fit(*made_up_sweep(a1, a3))
    assert intercept_dbm(a1, a3) == pytest.approx(-10.0, abs=1e-9)
    assert fit.iip3_dbm == pytest.approx(-10.0, abs=0.1)
    assert fit.a1 == pytest.approx(a1, rel=1e-9)
    assert fit.residual < 1e-6


@pytest.mark.parametrize("sign", [-1, 1])
def test_sign_of_a3_relative_to_a1(sign):
    a1 = 13.9 * np.exp(-2.2j)
    fit = model_fit.fit(*made_up_sweep(a1, sign * 400 * np.exp(-2.2j)))
    assert np.sign(fit.a3_relative.real) == sign
    assert abs(fit.a3_relative.imag) < 1e-6 * abs(fit.a3_relative)


def test_factor_of_two_in_one_output_level_shows():
    a1, a3 = 13.9 + 0j, -400 + 0j
    levels, rfin, rfout = made_up_sweep(a1, a3)
    clean = model_fit.fit(levels, rfin, rfout)
    rfout[1] *= 2
    slipped = model_fit.fit(levels, rfin, rfout)
    assert slipped.residual > 100 * max(clean.residual, 1e-3)
    assert abs(slipped.iip3_dbm - clean.iip3_dbm) > 3


@pytest.mark.parametrize("column", ["source", "rfin"])
def test_factor_of_two_in_one_input_level_fails(column):
    levels, rfin, rfout = made_up_sweep(13.9 + 0j, -400 + 0j)
    if column == "source":
        levels = levels.copy()
        levels[2] += 20 * math.log10(2)
    else:
        rfin[2] *= 2
    with pytest.raises(model_fit.FitError):
        model_fit.fit(levels, rfin, rfout)


def test_table_round_trip(tmp_path):
    sweep = made_up_sweep(13.9 * np.exp(1j), -300 * np.exp(1j))
    model_fit.write_sweep(tmp_path / "sweep.txt", *sweep)
    levels, rfin, rfout = model_fit.read_sweep(tmp_path / "sweep.txt")
    assert levels == pytest.approx(sweep[0])
    assert rfout == pytest.approx(sweep[2], rel=1e-8)
    assert model_fit.main([str(tmp_path / "sweep.txt")]) == 0


def test_written_case_reads():
    assert model_fit.main([str(CASES / "model_sweep.txt")]) == 0


@pytest.mark.parametrize("name", ["model_two_levels.txt", "model_nan.txt", "model_falling.txt", "model_garbled.txt", "model_header.txt", "model_absent.txt"])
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


def test_two_tone_intercept():
    # im3 40 db under each output tone at -30 dbm a tone puts the intercept at -10 dbm
    assert model_fit.two_tone_iip3(-30.0, 1.0, 0.01) == pytest.approx(-10.0)
    with pytest.raises(model_fit.FitError):
        model_fit.two_tone_iip3(-30.0, 1.0, 0.0)
