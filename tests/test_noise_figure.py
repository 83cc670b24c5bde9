import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from maavik import noise_figure as nfm

CASES = Path(__file__).parent / "cases"
SOURCE_SHARE = 4 * nfm.BOLTZMANN * 290.0 * 50.0


def write_spectrum(path, rows):
    path.write_text("".join(f" {f:.8e}  {v:.8e} \n" for f, v in rows))
    return path


def test_added_noise_equal_to_source_reads_3db(tmp_path):
    density = math.sqrt(SOURCE_SHARE)
    spectrum = write_spectrum(tmp_path / "n.txt", [(2.40e9, density), (2.44e9, density)])
    figures = nfm.band_figures(*nfm.read_spectrum(spectrum), 50.0, 2.4e9, 2.4835e9)
    assert figures["nf_max_db"] == pytest.approx(3.0103, abs=1e-3)


def test_twice_the_noise_power_is_not_3db(tmp_path):
    density = math.sqrt(2 * SOURCE_SHARE)
    figures = nfm.band_figures(np.array([2.44e9]), np.array([density]), 50.0, 2.4e9, 2.4835e9)
    assert figures["nf_max_db"] == pytest.approx(4.7712, abs=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_in_band_in_either_order(order):
    frequency = np.array([2.30e9, 2.40e9, 2.44e9, 2.4835e9, 2.60e9])
    density = np.sqrt(SOURCE_SHARE * np.array([9.0, 0.5, 1.0, 2.0, 9.0]))
    figures = nfm.band_figures(frequency[::order], density[::order], 50.0, 2.4e9, 2.4835e9)
    assert figures["nf_max_db"] == pytest.approx(10 * math.log10(3.0), abs=1e-4)
    assert figures["nf_min_db"] == pytest.approx(10 * math.log10(1.5), abs=1e-4)


def test_missing_file_fails(tmp_path):
    with pytest.raises(nfm.NoiseDataError):
        nfm.read_spectrum(tmp_path / "absent.txt")
    assert nfm.main([str(tmp_path / "absent.txt")]) == 1


@pytest.mark.parametrize("text", ["", "frequency inoise\nnan nan\n", " 2.44e9 \n", " 2.44e9 -1e-9 \n", "garbage here\n"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    assert nfm.main([str(path)]) == 1


def test_band_without_points_fails():
    with pytest.raises(nfm.NoiseDataError):
        nfm.band_figures(np.array([1e9]), np.array([1e-9]), 50.0, 2.4e9, 2.4835e9)


@pytest.mark.parametrize("celsius, expected_db", [(85, 6.73), (27, 6.13), (-40, 5.33)])
def test_matched_pad_at_three_temperatures(tmp_path, celsius, expected_db):
    deck = (CASES / "nf_pad.sp").read_text().replace(".control", f".temp {celsius}\n.control")
    (tmp_path / "pad.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "pad.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    figures = nfm.band_figures(*nfm.read_spectrum(tmp_path / "noise.txt"), 50.0, 2.4e9, 2.4835e9)
    assert figures["nf_max_db"] == pytest.approx(expected_db, abs=0.01)
