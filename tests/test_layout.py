# Layout figures
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import coupling  # noqa: E402
import txout_straps as straps  # noqa: E402
import txout  # noqa: E402


def netlist(tmp_path, lines):
    path = tmp_path / "txout.spice"
    path.write_text(".subckt txout ck_g ckb_g\n" + "".join(line + "\n" for line in lines) + ".ends txout\n")
    return str(path)


BRANCH_D = ["Cw%d xb%d_d vss 1e-15" % (k, units) for k, units in enumerate((33, 8, 4, 2, 1))]


def test_coupling_sums_each_pair_and_flags_a_stream(tmp_path):
    lines = ["Cw10 ck_g ckb_g 1e-15", "Cw11 ckb_g ck_g 1e-15", "Cw12 ck_g vss 4e-15", "Cw13 od_r ck_g 6e-15",
             "Cw14 ckb_g xb8_xmux_a_e 2e-15", "Cw15 ckb_g vdd 3e-15"] + BRANCH_D
    found, over = coupling.report(coupling.read_caps(netlist(tmp_path, lines)))
    figures = dict(line.split(" = ") for line in found if " = " in line)
    assert float(figures["clock_pair_ff"]) == pytest.approx(2.0)
    assert float(figures["ck_g_stream_ff"]) == pytest.approx(6.0)
    assert float(figures["ckb_g_stream_ff"]) == pytest.approx(2.0)
    assert float(figures["xb8_d_wire_ff"]) == pytest.approx(1.0)
    assert over == 1
    assert any("ck_g 12.00 fF of wire, 4.00 fF of it to rails" in line for line in found)


@pytest.mark.parametrize("first, second", [(6e-15, 2e-15), (2e-15, 6e-15)])
def test_coupling_takes_the_largest_stream_in_either_order(tmp_path, first, second):
    lines = ["Cw10 ck_g ckb_g 1e-15", "Cw11 ev_r ck_g %g" % first, "Cw12 evp ck_g %g" % second] + BRANCH_D
    lines.append("Cw13 ckb_g vss 1e-15")
    found, _ = coupling.report(coupling.read_caps(netlist(tmp_path, lines)))
    assert "ck_g_stream_ff = 6.000" in found


def test_coupling_flags_a_long_mux_output(tmp_path):
    lines = ["Cw10 ck_g ckb_g 1e-15"] + BRANCH_D + ["Cw20 xb4_d xb4_pu1 5.5e-15"]
    found, over = coupling.report(coupling.read_caps(netlist(tmp_path, lines)))
    assert "xb4_d_wire_ff = 6.500  over 5 fF" in found and over == 1


@pytest.mark.parametrize("lines", [["Cw1 ck_g ckb_g 1e-15 extra"], ["Cw1 ck_g ckb_g 1fF"], []])
def test_coupling_refuses_a_garbled_or_empty_netlist(tmp_path, lines):
    with pytest.raises(ValueError):
        coupling.read_caps(netlist(tmp_path, lines))


def test_coupling_refuses_a_missing_net_or_file(tmp_path):
    with pytest.raises(ValueError):
        coupling.report(coupling.read_caps(netlist(tmp_path, ["Cw1 ck_g ckb_g 1e-15"])))
    with pytest.raises(OSError):
        coupling.read_caps(str(tmp_path / "none.spice"))


def geometry(strap=0.29):
    # two units on one row, the first under its bar, the pin on the bar
    ties = {(net, "A1"): (0.0, [(0.0, {"via": 1}), (10.0, {"via": 1})]) for net in ("pad", "vddq", "vss")}
    return {"units": {"A1": [0.0, 10.0]}, "ties": ties, "bars": {net: [0.0] for net in ("pad", "vddq", "vss")},
            "strips": {net: (0.0, 1.0) for net in ("pad", "vddq", "vss")}, "x_mid": 0.0, "bar": 1.0,
            "strap": strap, "rail": 0.48}


def test_strap_estimate_weights_each_segment_by_its_share_squared(capsys):
    figures = straps.array_straps(geometry())
    # 4.5 ohm stacks carry half the current each, the 1 ohm strap carries the far unit's half
    assert figures["pad"] == pytest.approx(2 * 4.5 / 4 + 1.0 / 4)
    assert "5.50 ohm from the farthest unit" in capsys.readouterr().out


def test_strap_estimate_follows_the_strap_width():
    assert straps.array_straps(geometry(0.145))["vss"] == pytest.approx(2 * 4.5 / 4 + 2.0 / 4)


def test_strap_estimate_refuses_a_row_without_ties():
    broken = geometry()
    broken["ties"][("vddq", "A1")] = (0.0, [])
    with pytest.raises(ValueError):
        straps.array_straps(broken)


def test_layout_gates_come_from_the_schematic():
    gates = {name: (kind, wn, wp, pins) for name, kind, wn, wp, pins in txout.flatten(txout.read_schematic())}
    assert gates["xb8.xpu3"][:3] == ("inv", pytest.approx(32 * 12 / 33), pytest.approx(90.05 * 12 / 33))
    assert gates["xb33.xmux.xse"][3] == {"a": "ev_r", "y": "xb33.xmux.a_e", "en": "vdd", "en_b": "vss"}
    assert gates["xb8.xmux.xte"][3] == {"a": "xb8.xmux.a_e", "b": "xb8.d", "c": "ck_g", "cb": "ckb_g"}
    assert gates["xrod.xdelay2"][3] == {"a": "xrod.da", "y": "xrod.db"}
    assert not any(".xunit" in name for name in gates)
