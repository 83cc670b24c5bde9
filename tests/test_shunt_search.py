import pytest

from maavik import ngspice, shunt_search


def tank_gain(length, design_db=22.6, tank_siemens=1 / 190, ohm_per_metre=26e6):
    shunt = 1 / (ohm_per_metre * length)
    return design_db - 20 * __import__("math").log10((tank_siemens + shunt) / tank_siemens)


@pytest.mark.parametrize("target", [17.5, 14.5])
def test_search_lands_on_target(target):
    length, gain = shunt_search.search(tank_gain, target)
    assert gain == pytest.approx(target, abs=0.01)
    assert tank_gain(length) == pytest.approx(target, abs=0.01)


def test_lower_target_needs_a_shorter_shunt():
    long_one, _ = shunt_search.search(tank_gain, 17.5)
    short_one, _ = shunt_search.search(tank_gain, 14.5)
    assert short_one < long_one


def test_secant_is_exact_on_a_straight_line():
    first, second = (100e-6, tank_gain(100e-6)), (10e-6, tank_gain(10e-6))
    expected = 1 / ((1 / 190) * (10 ** ((22.6 - 16.0) / 20) - 1) * 26e6)
    assert shunt_search.next_length(first, second, 16.0) == pytest.approx(expected, rel=1e-9)
    assert shunt_search.next_length(second, first, 16.0) == pytest.approx(expected, rel=1e-9)


def test_shunt_without_effect_fails():
    with pytest.raises(shunt_search.SearchError):
        shunt_search.search(lambda length: 22.6, 17.5)


def test_figures_read_name_value_lines():
    log = "Circuit: x\ngain_db = 2.2651e+01\npass = 1.000000e+00\nnoise here = \nt_strobe = 3.85e-07 at= 1\n"
    assert ngspice.figures(log) == {"gain_db": 22.651, "pass": 1.0}


def test_missing_figure_fails():
    with pytest.raises(ngspice.SimulationError):
        ngspice.need({"pass": 1.0}, "pass", "done")
