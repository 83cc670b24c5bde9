import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import two_tone  # noqa: E402
from maavik import ngspice  # noqa: E402


def bench_log(path, transistors, model, drop=None):
    values = {"iip3_dbm": model, "transistor_iip3_dbm": transistors, "worse_product_upper": 1}
    for side in two_tone.SIDES:
        values[f"iip3_{side}_dbm"] = transistors + (side == "lower")
        values.update({f"im3_slope_{side}_{index}": 3.0 for index in (1, 2)})
        values.update({f"iip3_{side}_level{index}_dbm": transistors for index in (1, 2, 3)})
    values.pop(drop, None)
    path.write_text("".join(f"{name} = {value}\n" for name, value in values.items()))
    return path


def test_figures_of_a_whole_log(tmp_path):
    figures = two_tone.figures(bench_log(tmp_path / "command.log", -1.2, -1.0))
    assert figures["transistor_iip3_dbm"] == -1.2
    assert figures["iip3_dbm"] == -1.0


@pytest.mark.parametrize("drop", ["iip3_dbm", "im3_slope_upper_2", "iip3_lower_level3_dbm"])
def test_a_missing_figure_fails(tmp_path, drop):
    with pytest.raises(ngspice.SimulationError):
        two_tone.figures(bench_log(tmp_path / "command.log", -1.2, -1.0, drop=drop))


def test_an_absent_log_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        two_tone.figures(tmp_path / "command.log")


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_worst_corner_in_either_order(tmp_path, order):
    values = {"tt": (2.2, 2.1), "ss_hot": (-13.0, -12.0)}
    results = {corner: two_tone.figures(bench_log(tmp_path / f"{corner}.log", *values[corner])) for corner in order}
    lines = two_tone.verdicts(results)
    assert "transistor_iip3_worst_dbm = -13.000" in lines
    assert "model_against_transistors_worst_db = 1.000" in lines
    assert any("missed (worst at ss_hot)" in line for line in lines)
    assert any(line.endswith("missed") for line in lines)
