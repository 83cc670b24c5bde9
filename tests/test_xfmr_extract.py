import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from maavik.xfmr_extract import ExtractionError, extract, extract_file, figures_from_z, main

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# simulated transformer at 2 GHz, Namoune, Hamid and Taleb, "The Performance of an
# Integrated Transformer in a DC/DC Converter", section 3, table 1
FREQUENCY = 2e9
LP, LS, QP, QS, K = 28.2e-9, 71.0e-9, 4.1, 4.9, 0.71


def transformer_z(lp, ls, qp, qs, k, frequency):
    omega = 2 * math.pi * frequency
    mutual = k * math.sqrt(lp * ls)
    rp = omega * lp / qp
    rs = omega * ls / qs
    return np.array([[rp + 1j * omega * lp, 1j * omega * mutual],
                     [1j * omega * mutual, rs + 1j * omega * ls]])


def transformer_network(k=K, swap=False):
    frequencies = np.linspace(1.9e9, 2.1e9, 5)
    z = np.array([transformer_z(LP, LS, QP, QS, k, f) for f in frequencies])
    if swap:
        z = z[:, ::-1, ::-1]
    return skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="Hz"),
                        z=z, z0=50)


@pytest.fixture
def touchstone(tmp_path):
    def write(network, name="xfmr"):
        network.write_touchstone(filename=name, dir=str(tmp_path))
        return tmp_path / f"{name}.s2p"
    return write


def assert_figures(figures, lp_nh, ls_nh, qp, qs, k):
    assert figures.lp_nh == pytest.approx(lp_nh, rel=1e-3)
    assert figures.ls_nh == pytest.approx(ls_nh, rel=1e-3)
    assert figures.qp == pytest.approx(qp, rel=1e-3)
    assert figures.qs == pytest.approx(qs, rel=1e-3)
    assert figures.k == pytest.approx(k, rel=1e-3)


# known answer
def test_table_figures_from_z():
    figures = figures_from_z(transformer_z(LP, LS, QP, QS, K, FREQUENCY), FREQUENCY)
    assert_figures(figures, 28.2, 71.0, 4.1, 4.9, 0.71)


def test_table_figures_from_touchstone(touchstone):
    figures = extract_file(touchstone(transformer_network()), FREQUENCY)
    assert_figures(figures, 28.2, 71.0, 4.1, 4.9, 0.71)


def test_frequency_between_points_is_interpolated(touchstone):
    path = touchstone(transformer_network())
    figures = extract_file(path, 2.025e9)
    assert figures.lp_nh == pytest.approx(28.2, rel=1e-3)
    assert figures.k == pytest.approx(0.71, rel=1e-3)


# sign and port order
def test_inverted_mutual_gives_negative_k(touchstone):
    figures = extract_file(touchstone(transformer_network(k=-K)), FREQUENCY)
    assert_figures(figures, 28.2, 71.0, 4.1, 4.9, -0.71)


def test_swapped_ports_swap_primary_and_secondary(touchstone):
    figures = extract_file(touchstone(transformer_network(swap=True)), FREQUENCY)
    assert_figures(figures, 71.0, 28.2, 4.9, 4.1, 0.71)


# bad input
def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        extract_file(tmp_path / "absent.s2p")


def test_garbled_file_fails():
    with pytest.raises(ExtractionError):
        extract_file(CASES / "xfmr_garbled.s2p", FREQUENCY)


def test_frequency_outside_data_fails(touchstone):
    with pytest.raises(ExtractionError):
        extract_file(touchstone(transformer_network()), 2.44e9)


def test_one_port_fails():
    network = skrf.Network(frequency=skrf.Frequency.from_f([2e9], unit="Hz"),
                           s=np.array([[[0.1 + 0.2j]]]), z0=50)
    with pytest.raises(ExtractionError):
        extract(network, FREQUENCY)


# command line
def test_command_line_prints_figures(touchstone, capsys):
    assert main([str(touchstone(transformer_network())), "--freq", "2e9"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["Lp_nH"]) == pytest.approx(28.2, rel=1e-3)
    assert float(printed["Ls_nH"]) == pytest.approx(71.0, rel=1e-3)
    assert float(printed["Qp"]) == pytest.approx(4.1, rel=1e-3)
    assert float(printed["Qs"]) == pytest.approx(4.9, rel=1e-3)
    assert float(printed["k"]) == pytest.approx(0.71, rel=1e-3)


@pytest.mark.parametrize("name", ["absent.s2p", "xfmr_garbled.s2p"])
def test_command_line_fails_on_bad_input(name):
    result = subprocess.run([sys.executable, "-m", "maavik.xfmr_extract", str(CASES / name)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "error" in result.stderr
    assert result.stdout == ""


def test_lumped_transformer_has_q_10_at_2g44(tmp_path):
    deck = (CASES / "xfmr_two_port.sp").read_text().replace("../../spice/xfmr.spice", str(ROOT / "spice/xfmr.spice"))
    (tmp_path / "two_port.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "two_port.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    figures = extract_file(tmp_path / "xfmr.s2p", 2.44e9)
    assert figures.qp == pytest.approx(10.0, abs=0.2)
    assert figures.qs == pytest.approx(10.0, abs=0.2)
    assert figures.k == pytest.approx(0.7, abs=0.03)
