# Strap bench tests
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import benchenv  # noqa: E402
import straps  # noqa: E402

CASE = os.path.join(ROOT, "tests/cases/straps.txt")
OHMS = {"pad": 0.1, "vddq": 0.2, "vss": 0.3, "island_vdd": 1.0, "island_vss": 1.5}

NETLIST = """* small library
.subckt txctl oe hz vdd vss
xinv oe hz vdd vss inv
.ends txctl
.subckt txout ev od ck hz pad
+ vddq vdd vss
xpu vddq ev pad vddq pfet
xpd pad od vss vss nfet
xck ck ck_g vdd vss inv
.ends txout
.subckt zqdac a b vdd vss
r1 a b 1k
.ends zqdac
"""


def write(tmp_path, text):
    path = tmp_path / "straps.txt"
    path.write_text(text)
    return str(path)


def good_text():
    with open(CASE) as f:
        return f.read()


def body(text, cell):
    return text.split(".subckt %s " % cell)[1].split(".ends")[0].splitlines()


# strap file

def test_case_file_reads_every_strap():
    assert straps.read_straps(CASE) == {"pad": 0.042, "vddq": 0.031, "vss": 0.027,
                                        "island_vdd": 0.85, "island_vss": 0.6}


def test_blank_lines_comments_and_spacing_are_read(tmp_path):
    text = "# title\n\npad=1e-1\n  vddq   =   0.2  \nvss = 0\n# island\nisland_vdd = 1\nisland_vss = 1.5\n"
    assert straps.read_straps(write(tmp_path, text)) == {"pad": 0.1, "vddq": 0.2, "vss": 0.0,
                                                         "island_vdd": 1.0, "island_vss": 1.5}


def test_missing_file_fails(tmp_path):
    with pytest.raises(straps.StrapError, match="cannot read"):
        straps.read_straps(str(tmp_path / "none.txt"))


@pytest.mark.parametrize("key", straps.KEYS)
def test_missing_key_fails(tmp_path, key):
    text = "".join(line + "\n" for line in good_text().splitlines() if not line.startswith(key + " "))
    with pytest.raises(straps.StrapError, match="lacks %s" % key):
        straps.read_straps(write(tmp_path, text))


def test_repeated_key_fails(tmp_path):
    with pytest.raises(straps.StrapError, match="second time"):
        straps.read_straps(write(tmp_path, good_text() + "vss = 0.027\n"))


def test_unknown_key_fails(tmp_path):
    with pytest.raises(straps.StrapError, match="unknown strap vdd"):
        straps.read_straps(write(tmp_path, good_text() + "vdd = 0.1\n"))


@pytest.mark.parametrize("line", ["pad 0.1", "pad = 0.1 ohm", "pad = 0.1 # estimate", "= 0.1", "pad =", "pad: 0.1"])
def test_unparsed_line_fails(tmp_path, line):
    text = good_text().replace("pad = 0.042", line)
    with pytest.raises(straps.StrapError, match="is not 'name = ohms'"):
        straps.read_straps(write(tmp_path, text))


@pytest.mark.parametrize("value", ["-0.1", "-1e-3"])
def test_negative_value_fails(tmp_path, value):
    with pytest.raises(straps.StrapError, match="negative"):
        straps.read_straps(write(tmp_path, good_text().replace("vddq = 0.031", "vddq = " + value)))


@pytest.mark.parametrize("value", ["abc", "0.1ohm", "nan", "inf", "1,5"])
def test_non_numeric_value_fails(tmp_path, value):
    with pytest.raises(straps.StrapError, match="not a number"):
        straps.read_straps(write(tmp_path, good_text().replace("island_vss = 0.6", "island_vss = " + value)))


# netlist wrapper

def test_wrapper_renames_the_stage_and_keeps_its_ports():
    text = straps.wrap(NETLIST, OHMS)
    assert ".subckt txout_metal ev od ck hz pad" in text
    assert "xpd pad od vss vss nfet" in body(text, "txout_metal")
    assert ".ends txout_metal" in text
    assert text.count(".subckt txout ") == 1
    wrapper = body(text, "txout")
    assert wrapper[0] == "ev od ck hz pad vddq vdd vss"
    assert "xmetal ev od ck hz pad_metal vddq_metal vdd vss_metal txout_metal" in wrapper


def test_wrapper_puts_each_resistor_between_its_port_and_the_inner_pin():
    text = straps.wrap(NETLIST, OHMS)
    wrapper = body(text, "txout")
    assert "rstrap_pad pad pad_metal 0.1" in wrapper
    assert "rstrap_vddq vddq vddq_metal 0.2" in wrapper
    assert "rstrap_vss vss vss_metal 0.3" in wrapper
    assert straps.series(text) == {"pad": 0.1, "vddq": 0.2, "vss": 0.3}
    straps.check_wrapper(text, OHMS)


def test_wrapper_leaves_the_other_cells_alone():
    text = straps.wrap(NETLIST, OHMS)
    assert body(text, "txctl") == body(NETLIST, "txctl")
    assert body(text, "zqdac") == body(NETLIST, "zqdac")


def test_swapped_pad_and_vddq_resistors_are_caught():
    text = straps.wrap(NETLIST, OHMS)
    swapped = text.replace("rstrap_pad pad pad_metal", "rstrap_pad vddq pad_metal")
    swapped = swapped.replace("rstrap_vddq vddq vddq_metal", "rstrap_vddq pad vddq_metal")
    with pytest.raises(straps.StrapError, match="port pad does not reach"):
        straps.series(swapped)


def test_swapped_pad_and_vddq_pins_are_caught():
    text = straps.wrap(NETLIST, OHMS)
    swapped = text.replace("hz pad_metal vddq_metal vdd", "hz vddq_metal pad_metal vdd")
    with pytest.raises(straps.StrapError, match="port pad does not reach"):
        straps.series(swapped)


def test_swapped_pad_and_vddq_values_are_caught():
    text = straps.wrap(NETLIST, OHMS)
    swapped = text.replace("pad_metal 0.1", "pad_metal 0.2").replace("vddq_metal 0.2", "vddq_metal 0.1")
    with pytest.raises(straps.StrapError, match="not the straps as read"):
        straps.check_wrapper(swapped, OHMS)


def test_stray_resistor_in_the_wrapper_is_caught():
    text = straps.wrap(NETLIST, OHMS).replace("rstrap_vss vss", "rshort pad vss 1\nrstrap_vss vss")
    with pytest.raises(straps.StrapError, match="rshort"):
        straps.series(text)


def test_netlist_without_txout_fails():
    with pytest.raises(straps.StrapError, match="0 times"):
        straps.wrap(NETLIST.replace("txout", "txdrv"), OHMS)


def test_netlist_with_two_txouts_fails():
    with pytest.raises(straps.StrapError, match="2 times"):
        straps.wrap(NETLIST + ".subckt txout a pad vddq vdd vss\n.ends txout\n", OHMS)


def test_txout_branch_is_not_taken_for_txout():
    text = NETLIST + ".subckt txout_branch a pad vddq vdd vss\n.ends txout_branch\n"
    assert ".subckt txout_branch a pad vddq vdd vss" in straps.wrap(text, OHMS)


def test_txout_without_a_pad_port_fails():
    with pytest.raises(straps.StrapError, match="pad 0 times"):
        straps.wrap(NETLIST.replace("hz pad\n", "hz out\n"), OHMS)


def test_netlist_already_strapped_fails():
    with pytest.raises(straps.StrapError, match="already defines"):
        straps.wrap(straps.wrap(NETLIST, OHMS), OHMS)


def test_stage_nets_go_one_level_down_in_the_wrapper(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(straps.wrap(NETLIST, OHMS))
    assert benchenv.stage_net(str(path), "xb33.d") == "xmetal.xb33_d"
    plain = tmp_path / "plain.spice"
    plain.write_text(NETLIST)
    assert benchenv.stage_net(str(plain), "xb33.d") == "xb33_d"
