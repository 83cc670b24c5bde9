import pytest

from maavik import fingers

NETLIST = """* lna_core, extracted by Magic
.subckt lna_core vdd vss gate src out
X0 mid gate src vss sg13_lv_nmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u l=0.13u
X1 src gate mid vss sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u
X2 mid gate src vss sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u
+ w=3u l=0.13u
X3 out casc mid vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=3u l=0.13u
X4 vdd dmp cap_cmim l=46.3u w=0.10367m
Cw0 gate src 18.6f
.ends lna_core
"""


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if " sg13_lv_nmos " in line}


def parameter(line, name):
    return fingers.value(dict(word.split("=") for word in line.split()[6:])[name])


def test_fingers_in_both_orientations_become_one_device():
    text, before, after = fingers.merge(NETLIST)
    assert (before, after) == (4, 2)
    merged = devices(text)["X0"]
    assert merged.split()[1:6] == ["mid", "gate", "src", "vss", "sg13_lv_nmos"]
    assert parameter(merged, "w") == pytest.approx(9e-6)
    assert parameter(merged, "ng") == 3


def test_junctions_add_at_the_net_they_lie_on():
    merged = devices(fingers.merge(NETLIST)[0])["X0"]
    # mid: 0.57p as X0's drain, 0.57p as X1's source, 0.57p as X2's drain
    assert parameter(merged, "ad") == pytest.approx(1.71e-12)
    assert parameter(merged, "as") == pytest.approx(1.02e-12 + 0.57e-12 + 0.57e-12)
    assert parameter(merged, "pd") == pytest.approx(3 * 3.38e-6)
    assert parameter(merged, "ps") == pytest.approx(6.68e-6 + 2 * 3.38e-6)


def test_other_nets_and_lines_are_kept():
    text = fingers.merge(NETLIST)[0]
    assert "X3 out casc mid vss sg13_lv_nmos" in text
    assert "X4 vdd dmp cap_cmim l=46.3u w=0.10367m" in text
    assert "Cw0 gate src 18.6f" in text
    assert text.index(".subckt") < text.index("X0") < text.index(".ends")


def test_another_length_is_not_merged():
    text, before, after = fingers.merge(NETLIST.replace("ps=3.38u\n+ w=3u l=0.13u", "ps=3.38u\n+ w=3u l=0.26u"))
    assert (before, after) == (4, 3)


@pytest.mark.parametrize("text", ["0.57p", "5.7e-13", "0.00057n"])
def test_values_with_and_without_suffix(text):
    assert fingers.value(text) == pytest.approx(5.7e-13)


def test_value_of_a_word_fails():
    with pytest.raises(fingers.NetlistError):
        fingers.value("wide")


def test_garbled_device_fails():
    with pytest.raises(fingers.NetlistError):
        fingers.merge(NETLIST.replace("X3 out casc mid vss sg13_lv_nmos ad=0.5p", "X3 out casc mid vss sg13_lv_nmos ad"))


def test_missing_width_fails():
    with pytest.raises(fingers.NetlistError):
        fingers.merge(NETLIST.replace("X3 out casc mid vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=3u",
                                      "X3 out casc mid vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u"))


def test_missing_or_empty_netlist_fails(tmp_path):
    assert fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    (tmp_path / "empty.spice").write_text("* nothing\n")
    assert fingers.main([str(tmp_path / "empty.spice"), str(tmp_path / "out.spice")]) == 1


def test_equal_resistor_units_become_one_instance():
    text = fingers.merge(""".subckt st_switch att tone vss
X1 att vss vss rppd l=2u w=2u b=0
X2 vss att vss rppd l=2u w=2u b=0
X3 att tone vss rppd l=2u w=2u b=0 m=2
X4 att tone vss rppd l=2u w=2u b=0
X5 att tone vss rppd l=4u w=2u b=0
X6 nmos_drain g s vss sg13_lv_nmos w=1u l=0.13u
.ends
""")[0]
    assert "X1 att vss vss rppd l=2u w=2u b=0 m=2" in text
    assert "X3 att tone vss rppd l=2u w=2u b=0 m=3" in text
    assert "X5 att tone vss rppd l=4u w=2u b=0\n" in text
    assert "X2 " not in text and "X4 " not in text


def test_floating_nets_keep_a_smaller_path_to_ground():
    text = fingers.merge(".subckt cell a vss\nRfloat0 net_12_5 0 1e15\nR1 a vss 1e15\n.ends\n")[0]
    assert "Rfloat0 net_12_5 0 1e+09" in text
    assert "R1 a vss 1e15" in text
