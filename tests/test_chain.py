# Chain parameter file, training output and block-run measurements
import math
import os
import re
import sys
import types

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import blockrun_rx as rx  # noqa: E402
import blockrun_strobe as strobe  # noqa: E402
import blockrun_tx as tx  # noqa: E402
import chain  # noqa: E402
import measure  # noqa: E402
from blockrun_deck import BlockRunError  # noqa: E402

TRAIN_OUTPUT = """train: impedance calibration
code.zcu = 3
code.zpu = 19
code.zcd = 3
code.zpd = 26
code.tap = 4
code.vsel = 20
code.trim0 = 16
code.trim1 = 18
code.dly = 15
status.zcal = 1
status.trim = 1
model.eye_height_mv = 301.25
model.eye_width_ui = 0.71
model.margin_ui = 0.22
model.rj_rms_ps = 2.00
model.noise_rms_mv = 1.00
model.sample_offset_ui = -0.031
"""


# Parameter file

def test_params_round_trip(tmp_path):
    path = str(tmp_path / "params.txt")
    chain.write_params(path, {"corner_vdd": 1.8, "dly_s": [1e-9, 1.02e-9, 1.05e-9]}, ["first", "second"])
    text = open(path).read().splitlines()
    assert text[:2] == ["# first", "# second"]
    assert text[2] == "corner_vdd 0 1.8"
    values = chain.read_params(path)
    assert values == {"corner_vdd": [1.8], "dly_s": [1e-9, 1.02e-9, 1.05e-9]}


@pytest.mark.parametrize("value", [float("nan"), float("inf"), True, "1.0", []])
def test_params_refuse_bad_values(tmp_path, value):
    with pytest.raises(chain.ChainError):
        chain.write_params(str(tmp_path / "params.txt"), {"corner_vdd": value}, [])


def test_params_refuse_bad_key(tmp_path):
    with pytest.raises(chain.ChainError):
        chain.write_params(str(tmp_path / "params.txt"), {"corner vdd": 1.8}, [])


@pytest.mark.parametrize("body", [
    "corner_vdd 0 1.8 extra\n",
    "corner_vdd 0\n",
    "corner_vdd 0 volts\n",
    "corner_vdd -1 1.8\n",
    "corner_vdd 0 nan\n",
    "dly_s 0 1e-9\ndly_s 0 2e-9\n",
    "dly_s 0 1e-9\ndly_s 2 2e-9\n",
])
def test_params_refuse_garbled_files(tmp_path, body):
    path = tmp_path / "params.txt"
    path.write_text("# header\n" + body)
    with pytest.raises(chain.ChainError):
        chain.read_params(str(path))


def test_params_missing_file(tmp_path):
    with pytest.raises(chain.ChainError):
        chain.read_params(str(tmp_path / "absent.txt"))


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ss_cold", "ff_cold"])
def test_committed_params_hold_every_key(corner):
    path = os.path.join(ROOT, "tests", "cases", "model_%s.params" % corner)
    if not os.path.isfile(path):
        pytest.xfail("model_%s.params has not been generated yet" % corner)
    with open(path) as f:
        assert "benches/chain.py params %s" % corner in f.readline()
    values = chain.read_params(path)
    for part in chain.PARTS:
        for key in chain.KEYS[part]:
            assert key in values, key
    for key, size in chain.TABLE_SIZES.items():
        assert len(values[key]) == size, key
    assert len(values["zq_settle_s"]) == 1 and values["zq_settle_s"][0] > 0
    assert len(values["dly_s"]) == 64 and len(values["vref_v"]) == 32
    assert all(later > earlier for earlier, later in zip(values["dly_s"], values["dly_s"][1:]))


# Training output

def test_train_known_answer():
    codes, statuses, figures = chain.parse_train(TRAIN_OUTPUT)
    assert codes["zpu"] == 19 and codes["trim1"] == 18 and codes["dly"] == 15
    assert statuses == {"zcal": 1, "trim": 1}
    assert figures["eye_height_mv"] == pytest.approx(301.25)
    assert figures["sample_offset_ui"] == pytest.approx(-0.031)


def test_train_calibration_only():
    text = "\n".join(line for line in TRAIN_OUTPUT.splitlines() if not line.startswith("model."))
    text = "\n".join(line for line in text.splitlines() if line.split(".")[-1].split()[0] not in ("tap", "dly"))
    codes, _, figures = chain.parse_train(text, steps="cal")
    assert codes["zcd"] == 3 and figures == {}
    with pytest.raises(chain.ChainError):
        chain.parse_train(text)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("code.dly = 15\n", ""),
    lambda text: text.replace("model.margin_ui = 0.22\n", ""),
    lambda text: text.replace("code.zpu = 19", "code.zpu = nineteen"),
    lambda text: text.replace("code.zpu = 19", "code.zpu = 64"),
    lambda text: text.replace("model.eye_width_ui = 0.71", "model.eye_width_ui = nan"),
    lambda text: text.replace("code.zpu = 19", "code.zpu 19"),
    lambda text: text + "code.zpu = 20\n",
    lambda text: text + "FATAL: model: key dly_s is missing\n",
    lambda text: text + "ERROR: something failed\n",
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("status.")),
    lambda text: "",
])
def test_train_refuses_bad_output(edit):
    with pytest.raises(chain.ChainError):
        chain.parse_train(edit(TRAIN_OUTPUT))


# Impedance

def test_nearest_codes_in_both_orders():
    for first, second in ((51.0, 49.5), (49.5, 51.0)):
        table = {"pu": [5000.0] * 1024, "pd": [5000.0] * 2048}
        table["pu"][3 * 64 + 10] = first * 48
        table["pu"][5 * 64 + 40] = second * 48
        table["pd"][2 * 64 + 20] = second * 48
        table["pd"][21 * 64 + 5] = first * 48
        codes = tx.nearest_codes(table)
        expect = (3, 10) if first == 49.5 else (5, 40)
        assert (codes["zcu"], codes["zpu"]) == expect
        assert codes["pu_ohm"] == pytest.approx(49.5)
        assert (codes["zcd"], codes["zpd"]) == ((21, 5) if first == 49.5 else (2, 20))
        assert codes["pd_ohm"] == pytest.approx(49.5)


def test_nearest_codes_reach_the_top_pulldown_code():
    table = {"pu": [5000.0] * 1024, "pd": [5000.0] * 2048}
    table["pd"][31 * 64 + 63] = 50.0 * 48
    codes = tx.nearest_codes(table)
    assert (codes["zcd"], codes["zpd"]) == (31, 63)


def test_nearest_codes_tie_goes_to_mid_trim():
    table = {"pu": [50.0 * 48] * 1024, "pd": [50.0 * 48] * 2048}
    codes = tx.nearest_codes(table)
    assert codes["zpu"] == 32 and codes["zpd"] == 32


@pytest.mark.parametrize("sizes", [(1024, 1024), (2048, 2048), (1023, 2048), (1024, 2047)])
def test_nearest_codes_refuse_wrong_table_sizes(sizes):
    table = {"pu": [50.0 * 48] * sizes[0], "pd": [50.0 * 48] * sizes[1]}
    with pytest.raises(BlockRunError):
        tx.nearest_codes(table)


def dac_log(taps=63, checks=tx.DAC_CHECK, shift=0.0):
    lines = ["TAP %d %.6f %.6f" % (k, 0.5 - k * 0.008, 1.35 + k * 0.007) for k in range(taps)]
    for code in checks:
        vctlp, vctln = (0.0, 1.8) if code == 63 else (0.5 - code * 0.008, 1.35 + code * 0.007)
        lines.append("DAC %d %.6f %.6f" % (code, vctlp + shift, vctln))
    return "\n".join(lines)


def test_dac_levels_known_answer():
    levels = tx.dac_levels(dac_log(), 1.8)
    assert levels[10] == pytest.approx((0.42, 1.42))
    assert levels[63] == (0.0, 1.8)


@pytest.mark.parametrize("log", [dac_log(taps=62), dac_log(checks=tx.DAC_CHECK[:-1]), dac_log(shift=0.002),
                                 dac_log() + "\nTAP 5 x 1.0"])
def test_dac_levels_refuse_bad_runs(log):
    with pytest.raises(BlockRunError):
        tx.dac_levels(log, 1.8)


def test_impedance_table_known_answer(tmp_path):
    # A unit of 2.4 kohm at every control voltage takes 0.375 mA at VDD/2
    # Every table file holds the VDD/2 current, so the replica tables, whose legs see other
    # voltages, must scale by them
    write_sweeps(tmp_path, lambda mode, coarse: (1 if mode == "pu" else -1) * 0.9 / (2400.0 * (1 + coarse)))
    levels = [(0.3, 1.5)] * 64
    table = tx.impedance_table(str(tmp_path), levels, 1.8)
    assert [len(table[name]) for name in ("pu", "pd", "r_zq_pu", "r_zq_pd")] == [1024, 2048, 1024, 2048]
    assert table["pu"][0] == pytest.approx(2400.0, rel=1e-6)
    assert table["pu"][15 * 64 + 63] == pytest.approx(2400.0 * 16, rel=1e-6)
    assert table["pd"][3 * 64 + 7] == pytest.approx(9600.0, rel=1e-6)
    assert table["pd"][20 * 64 + 7] == pytest.approx(2400.0 * 21, rel=1e-6)
    assert table["pd"][31 * 64 + 63] == pytest.approx(2400.0 * 32, rel=1e-6)
    assert table["r_zq_pu"][0] == pytest.approx(2400.0 * 2 * (1 - tx.ZQ_NULL_PU), rel=1e-6)
    assert table["r_zq_pd"][3 * 64 + 7] == pytest.approx(9600.0 * 2 * tx.ZQ_NULL_PD, rel=1e-6)
    assert table["r_zq_pd"][17 * 64] == pytest.approx(2400.0 * 18 * 2 * tx.ZQ_NULL_PD, rel=1e-6)


def write_sweeps(folder, amps, skip=None):
    # Write a flat sweep for every coarse code of every table, leaving out the one named by skip
    control = np.arange(0, 1.81, 0.01)
    for name, mode, _ in tx.TABLES:
        for coarse in range({"pu": 16, "pd": 32}[mode]):
            if (name, coarse) == skip:
                continue
            rows = "\n".join("%.4f %.8e" % (v, amps(mode, coarse)) for v in control)
            (folder / ("sweep_%s_%d.dat" % (name, coarse))).write_text(" v-sweep i(v_pad)\n" + rows + "\n")


@pytest.mark.parametrize("skip", [("r_unit_pd", 31), ("r_zq_pd", 16), ("r_unit_pu", 15)])
def test_impedance_table_refuses_a_missing_coarse_code(tmp_path, skip):
    write_sweeps(tmp_path, lambda mode, coarse: (1 if mode == "pu" else -1) * 1e-3, skip)
    with pytest.raises(BlockRunError):
        tx.impedance_table(str(tmp_path), [(0.3, 1.5)] * 64, 1.8)


def test_sweep_deck_steps_every_coarse_code(tmp_path):
    env = {"vdd": 1.8, "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n"}
    lines = tx.sweep_deck(env, str(tmp_path)).lines
    written = [re.search(r"sweep_(\w+)_(\d+)\.dat", line).groups() for line in lines if line.startswith("wrdata")]
    expect = [(name, str(coarse)) for name, mode, _ in tx.TABLES for coarse in range({"pu": 16, "pd": 32}[mode])]
    assert written == expect
    assert "xunit pad pug pdg gp0 gp1 gp2 gp3 vctlp gn0 gn1 gn2 gn3 gn4 vctln vddq 0 zqrep_unit units=1" in lines

    # Find the finger lines on before each sweep
    on, states = {}, []
    for line in lines:
        match = re.match(r"alter r_(g[pn]\d)_on = (\S+)$", line)
        if match:
            on[match.group(1)] = float(match.group(2)) == 1
        elif line.startswith("wrdata"):
            states.append(dict(on))
    for (name, coarse), state in zip(expect, states):
        mode = "pu" if name.endswith("pu") else "pd"
        leg, bits = ("gp", 4) if mode == "pu" else ("gn", 5)
        assert sorted(state) == ["gn%d" % b for b in range(5)] + ["gp%d" % b for b in range(4)]
        assert sum(1 << b for b in range(bits) if state["%s%d" % (leg, b)]) == int(coarse), (name, coarse)
        other = "gn" if leg == "gp" else "gp"
        assert not any(value for key, value in state.items() if key.startswith(other)), (name, coarse)


def test_impedance_table_refuses_wrong_direction(tmp_path):
    write_sweeps(tmp_path, lambda mode, coarse: -1e-3)
    with pytest.raises(BlockRunError):
        tx.impedance_table(str(tmp_path), [(0.3, 1.5)] * 64, 1.8)


def test_sweep_table_refuses_garbled_file(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text(" v-sweep i(v_pad)\n0.1 1e-3\n0.2 oops\n")
    with pytest.raises(BlockRunError):
        tx.sweep_table(str(path))
    with pytest.raises(BlockRunError):
        tx.sweep_table(str(tmp_path / "absent.dat"))


# Replica settling

class SettleError(RuntimeError):
    pass


def settle_module(monkeypatch, result):
    # Put a stand-in for the settling run where chain imports it
    module = types.ModuleType("zqsettle")
    module.SettleError = SettleError
    calls = []

    def time_constant(env, run_dir):
        calls.append((env, run_dir))
        if isinstance(result, Exception):
            raise result
        return result
    module.time_constant = time_constant
    monkeypatch.setitem(sys.modules, "zqsettle", module)
    return calls


def test_settle_time_known_answer(tmp_path, monkeypatch):
    calls = settle_module(monkeypatch, 37.5e-9)
    run_dir = str(tmp_path / "zq")
    assert chain.settle_time({"vdd": 1.8}, run_dir) == 37.5e-9
    assert calls == [({"vdd": 1.8}, run_dir)] and os.path.isdir(run_dir)


@pytest.mark.parametrize("result", [SettleError("the line never settled"), ValueError("garbled"),
                                    float("nan"), float("inf"), 0.0, -2e-9, True, "37e-9", None])
def test_settle_time_refuses(tmp_path, monkeypatch, result):
    settle_module(monkeypatch, result)
    with pytest.raises(chain.ChainError):
        chain.settle_time({"vdd": 1.8}, str(tmp_path))


def test_settle_time_refuses_a_missing_module(tmp_path, monkeypatch):
    monkeypatch.setitem(sys.modules, "zqsettle", None)
    with pytest.raises(chain.ChainError):
        chain.settle_time({"vdd": 1.8}, str(tmp_path))


class Written:
    def write(self, path):
        with open(path, "w") as f:
            f.write("* stand-in deck\n")


def impedance_runs(monkeypatch, pd_size=2048, settle=41e-9):
    # Replace the impedance and replica runs with known tables and figures
    table = {"r_unit_pu": [2400.0] * 1024, "r_unit_pd": [2300.0] * pd_size,
             "r_zq_pu": [1600.0] * 1024, "r_zq_pd": [1500.0] * pd_size}
    table["pu"], table["pd"] = table["r_unit_pu"], table["r_unit_pd"]
    monkeypatch.setattr(tx, "dac_deck", lambda env: Written())
    monkeypatch.setattr(tx, "sweep_deck", lambda env, folder: Written())
    monkeypatch.setattr(tx, "dac_levels", lambda log, vdd: [(0.3, 1.5)] * 64)
    monkeypatch.setattr(tx, "impedance_table", lambda folder, levels, vdd: table)
    monkeypatch.setattr(chain, "run_decks", lambda decks, jobs: {name: ("", 1.0, 10.0) for name, _ in decks})
    monkeypatch.setattr(chain, "comparator_offset", lambda env, run_dir: -2.5e-3)
    settle_module(monkeypatch, settle)


def zq_env(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt txout_branch a\n.ends txout_branch\n")
    return {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path / "out"),
            "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27", "vdd": 1.8}


def test_zq_part_writes_the_settling_time(tmp_path, monkeypatch):
    if not os.path.isfile(os.path.join(ROOT, "tests", "cases", "model_tt.params")):
        pytest.fail("tests/cases/model_tt.params is missing, and the parts not simulated come from it")
    impedance_runs(monkeypatch)
    print("writing the zq part with a stand-in settling run")
    values = chain.read_params(chain.block_runs(zq_env(tmp_path), str(tmp_path / "run"), parts=("zq",)))
    assert values["zq_settle_s"] == [41e-9]
    assert values["zq_offset_v"] == [-2.5e-3]
    assert [len(values[name]) for name in chain.TABLE_SIZES] == [1024, 2048, 1024, 2048]
    assert values["r_unit_pd"][2047] == 2300.0


@pytest.mark.parametrize("pd_size, settle", [(1024, 41e-9), (2048, SettleError("no settling"))])
def test_zq_part_refuses(tmp_path, monkeypatch, pd_size, settle):
    impedance_runs(monkeypatch, pd_size, settle)
    with pytest.raises((chain.ChainError, BlockRunError)):
        chain.block_runs(zq_env(tmp_path), str(tmp_path / "run"), parts=("zq",))
    assert not os.path.exists(os.path.join(str(tmp_path / "out"), "model", "params.txt"))


@pytest.mark.parametrize("line, fits", [("code.zcd = 31", True), ("code.zcd = 32", False),
                                        ("code.zcu = 15", True), ("code.zcu = 16", False),
                                        ("code.zq_zcd = 31", True), ("code.zq_zcd = 32", False)])
def test_train_code_widths(line, fits):
    name = line.split()[0]
    text = "\n".join(row for row in TRAIN_OUTPUT.splitlines() if not row.startswith(name + " ")) + "\n" + line + "\n"
    if fits:
        codes, _, _ = chain.parse_train(text)
        assert codes[name.split(".")[1]] == int(line.split()[-1])
    else:
        with pytest.raises(chain.ChainError):
            chain.parse_train(text)


# Strobe timing

def test_step_t50_known_answer():
    # A pulse that rises over 20 samples builds a step whose 50% point is 10 samples in
    dt = 10e-12
    pulse = np.zeros(400)
    pulse[100:120] = np.arange(20) / 20
    pulse[120:150] = 1.0
    pulse[150:170] = 1 - np.arange(20) / 20
    assert strobe.step_t50(pulse, dt) == pytest.approx(1.1e-9, abs=1e-13)


def test_step_t50_refuses_no_step():
    with pytest.raises(BlockRunError):
        strobe.step_t50(np.zeros(200), 10e-12)


def write_launch(path, amplitude=lambda cycle: 0.42, vectors=("v(ck)", "v(stf)", "v(scf)"), stop=10e-9,
                 complement=None):
    # Far-end strobe pads: parked, then a smooth 1 GHz strobe whose rising crossings fall at 3.3 + k ns
    # The second harmonic makes each half period lopsided, so a mirrored replay shows. Each cycle k
    # takes its own amplitude from 2 ps before 3.05 + k ns, so that a period read from a quarter
    # period before a crossing lies in one cycle, and scf may take another amplitude.
    time = np.arange(0, stop, 1e-12)
    cycle = np.floor((time - 3.3e-9) / strobe.PERIOD + 0.252)
    phase = 2 * np.pi * (time - 3.3e-9) / strobe.PERIOD
    shape = np.tanh(3 * np.sin(phase) + 0.8 * np.sin(2 * phase))
    swing = np.where(time < 3.05e-9, 0.0, np.vectorize(amplitude)(cycle) * shape)
    other = swing if complement is None else np.where(time < 3.05e-9, 0.0, np.vectorize(complement)(cycle) * shape)
    columns = {"v(ck)": np.zeros_like(time), "v(stf)": 0.84 + swing, "v(scf)": 0.84 - other}
    table = np.column_stack([time] + [columns[name] for name in vectors])
    np.savetxt(path, table, header=" ".join(("time",) + tuple(vectors)), comments="")
    return time, columns


def replay_value(line_text, when):
    # Evaluate a behavioural replay source as ngspice would
    body = line_text.split("v=", 1)[1].replace("\n+ ", "")
    match = re.fullmatch(r"\(time>=(\S+)&&time<(\S+)\)\?\((.*)\):(\S+)", body, re.S)
    assert match, body
    start, stop, series, park = match.groups()
    if not float(start) <= when < float(stop):
        return float(park)
    return eval(series, {"cos": math.cos, "sin": math.sin, "time": when})


def test_far_end_strobe_known_answer(tmp_path, monkeypatch):
    # Start the replay off the period grid, so that its phase reference shows
    monkeypatch.setattr(strobe, "STROBE_START", 1.3e-9)
    time, columns = write_launch(str(tmp_path / "launch.dat"))
    terms, further, moved = strobe.far_end_strobe(str(tmp_path))
    assert further == 0 and moved < 1e-3
    assert sorted(terms) == ["scf", "stf"]
    assert len(terms["stf"]) == strobe.REPLAY_HARMONICS + 1
    assert terms["stf"][0][0] == pytest.approx(0.84, abs=1e-4)
    deck = tx.Deck("* replay", {"vdd": 1.8, "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n"})
    strobe.replay_sources(deck, terms, 3)
    text = "\n".join(deck.lines)
    sources = {net: text[text.index("b_%s " % net):].split("\nb_")[0] for net in ("stf", "scf")}

    # The period starts half a UI before a rising crossing, so crossings fall at 250 ps and 750 ps
    grid = strobe.STROBE_START + np.arange(0, 3e-9, 1e-12)
    pad = np.array([replay_value(sources["stf"], when) - replay_value(sources["scf"], when) for when in grid])
    rising = measure.edges(grid, pad, 0.0, rising=True)
    falling = measure.edges(grid, pad, 0.0, rising=False)
    assert rising - strobe.STROBE_START == pytest.approx([0.25e-9, 1.25e-9, 2.25e-9], abs=0.5e-12)
    assert falling - strobe.STROBE_START == pytest.approx([0.75e-9, 1.75e-9, 2.75e-9], abs=0.5e-12)
    assert pad.max() == pytest.approx(2 * 0.42 * np.tanh(3.5), abs=5e-3)

    # The replay follows the last settled period of each line
    source_start = 8.3e-9 - 0.25e-9
    for net in ("stf", "scf"):
        replay = np.array([replay_value(sources[net], when) for when in grid[:1000]])
        original = np.interp(source_start + grid[:1000] - strobe.STROBE_START, time, columns["v(%s)" % net])
        assert np.max(np.abs(replay - original)) < 5e-3

    # Parked in the low phase outside the cycles
    for when in (0.0, strobe.STROBE_START + 3e-9, 9e-9):
        assert replay_value(sources["stf"], when) - replay_value(sources["scf"], when) < -0.5


def schematic_netlist(tmp_path):
    # Stand in for a cell netlist that holds txout with its branch subcircuits
    path = tmp_path / "cells.spice"
    path.write_text(".subckt txout_branch a\n.ends txout_branch\n")
    return str(path)


def test_mux_clock_carries_the_serialiser(tmp_path):
    # ck and ckb must see ser8 in both runs that time the data against the strobe
    env = {"vdd": 1.8, "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": schematic_netlist(tmp_path)}
    codes = {"zcu": 4, "zpu": 32, "zcd": 4, "zpd": 32}
    main = tx.pulse_deck(env, str(tmp_path), codes, "main")[0]
    launch = strobe.launch_deck(env, str(tmp_path), codes)[0]
    for deck in (main, launch):
        loads = [line.split() for line in deck.lines if line.split() and line.split()[-1] == "ser8"]
        assert len(loads) == 1
        assert loads[0][9:12] == ["ck", "ckb", "rst"]
        assert not {"ev", "od", "evp", "odp"} & set(loads[0][12:16])


@pytest.mark.parametrize("kind", ["growing", "parked", "missing"])
def test_far_end_strobe_refuses(tmp_path, kind):
    path = str(tmp_path / "launch.dat")
    if kind == "growing":
        write_launch(path, amplitude=lambda cycle: 0.3 + 0.02 * cycle)
    elif kind == "parked":
        write_launch(path, amplitude=lambda cycle: 0.0)
    else:
        write_launch(path, vectors=("v(ck)", "v(stf)"))
    with pytest.raises(BlockRunError):
        strobe.far_end_strobe(str(tmp_path))


def settling(cycle):
    # The swing closes on 0.42 V, moving 18.1, 10.9 and 6.5 mV into cycles 5, 6 and 7
    return 0.42 - 0.35 * 0.6 ** cycle


def fundamental(series):
    return math.hypot(*series[1])


def test_far_end_strobe_settles_within_the_count(tmp_path):
    # The launch run's period (cycle 5) moves, and the longer run repeats from cycle 7, two periods on
    write_launch(str(tmp_path / "launch.dat"), amplitude=settling)
    with pytest.raises(strobe.StrobeMoving, match="18.1 mV"):
        strobe.far_end_strobe(str(tmp_path))
    write_launch(str(tmp_path / "launch_settle.dat"), amplitude=settling, stop=14e-9)
    terms, further, moved = strobe.far_end_strobe(str(tmp_path), "launch_settle", 4)
    assert further == 2
    assert moved == pytest.approx(0.14 * 0.6 ** 6, rel=0.01)

    # The replayed period is cycle 7's, not a later or an earlier one
    write_launch(str(tmp_path / "launch.dat"))
    steady = fundamental(strobe.far_end_strobe(str(tmp_path))[0]["stf"])
    assert fundamental(terms["stf"]) / steady == pytest.approx(settling(7) / 0.42, rel=2e-3)
    assert fundamental(terms["scf"]) / steady == pytest.approx(settling(7) / 0.42, rel=2e-3)


def test_far_end_strobe_count_in_both_orders(tmp_path):
    # One line settles and the other keeps growing, so the count runs out and the moving line is named
    for moving, amplitudes in (("stf", (lambda cycle: 0.3 + 0.02 * cycle, settling)),
                               ("scf", (settling, lambda cycle: 0.3 + 0.02 * cycle))):
        write_launch(str(tmp_path / "launch_settle.dat"), amplitude=amplitudes[0], complement=amplitudes[1],
                     stop=14e-9)
        with pytest.raises(strobe.StrobeMoving, match="on %s moves by 19.9 mV .* after 4 further periods" % moving):
            strobe.far_end_strobe(str(tmp_path), "launch_settle", 4)


@pytest.mark.parametrize("kind", ["growing", "short", "absent", "missing"])
def test_far_end_strobe_refuses_after_the_count(tmp_path, kind):
    path = str(tmp_path / "launch_settle.dat")
    if kind == "growing":
        write_launch(path, amplitude=lambda cycle: 0.3 + 0.02 * cycle, stop=14e-9)
    elif kind == "short":
        write_launch(path, amplitude=settling)
    elif kind == "missing":
        write_launch(path, amplitude=settling, stop=14e-9, vectors=("v(ck)", "v(scf)"))
    with pytest.raises(BlockRunError):
        strobe.far_end_strobe(str(tmp_path), "launch_settle", 4)


def test_launch_deck_runs_longer(tmp_path):
    env = {"vdd": 1.8, "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n"}
    codes = {"zcu": 4, "zpu": 32, "zcd": 4, "zpd": 32}
    cycles = strobe.LAUNCH_CYCLES + strobe.SETTLE_PERIODS
    deck = strobe.launch_deck(env, str(tmp_path), codes, cycles, "launch_settle")[0]
    text = "\n".join(deck.lines)
    stop = float(re.search(r"^tran 5p (\S+)", text, re.M).group(1))
    assert stop == pytest.approx(strobe.STROBE_START + cycles * strobe.PERIOD + 1.5e-9)
    assert "wrdata %s " % os.path.join(str(tmp_path), "launch_settle.dat") in text
    ck0 = [line for line in deck.lines if line.startswith("v_ck0 ")][0]
    assert ck0.count(" %g " % 1.8) == 2 * cycles


def test_block_decks_save_what_they_write(tmp_path):
    # Check that every transient deck keeps only the vectors it writes
    env = {"vdd": 1.8, "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": schematic_netlist(tmp_path)}
    codes = {"zcu": 4, "zpu": 32, "zcd": 4, "zpd": 32}
    folder = str(tmp_path)
    terms = {net: [(0.84, 0.0), (0.4, 0.1)] for net in ("stf", "scf")}
    decks = [strobe.launch_deck(env, folder, codes)[0], tx.pulse_deck(env, folder, codes, "main")[0],
             tx.pulse_deck(env, folder, codes, "xtalk")[0], tx.dram_deck(env, folder, codes)[0],
             strobe.dly_deck(env, folder, "pulses"), strobe.dly_deck(env, folder, "sweep", terms)]
    for deck in decks:
        saves = [line.split()[1:] for line in deck.lines if line.startswith(".save")]
        written = {tuple(line.split()[2:]) for line in deck.lines if line.startswith("wrdata ")}
        assert len(saves) == 1 and written == {tuple(saves[0])}, deck.lines[0]


# Receiver

def rxref_log(skip=None):
    lines = []
    for code in range(32):
        if code != skip:
            lines.append("VSEL %d %.6f %.6f -1e-5" % (code, 1.8 * (code + 12) / 128, 0.3))
    for code in range(32):
        lines.append("TRIM %d 0.450000 %.6f -1e-5" % (code, 0.45 + (code - 16) * 0.0025))
    return "\n".join(lines)


def test_rxref_known_answer():
    vref, trim = rx.rxref_figures(rxref_log(), 1.8)
    assert vref[20] == pytest.approx(1.8 * 32 / 128)
    assert trim[16] == pytest.approx(0.0) and trim[20] == pytest.approx(0.01)
    assert trim[0] < 0 < trim[31]


def test_rxref_refuses_missing_code():
    with pytest.raises(BlockRunError):
        rx.rxref_figures(rxref_log(skip=7), 1.8)


def slicer_log(rise=(1.060e-9, 1.063e-9), fall=(1.070e-9, 1.068e-9), offset=-0.004):
    return "\n".join(["OFFSET %g" % offset, "CLOCK 1.02e-9",
                      "INSTANT rise 0.05 %g" % rise[0], "INSTANT rise 0.01 %g" % rise[1],
                      "INSTANT fall 0.05 %g" % fall[0], "INSTANT fall 0.01 %g" % fall[1]])


def test_slicer_known_answer():
    figures = rx.slicer_figures(slicer_log())
    assert figures["slicer_offset_v"] == pytest.approx(-0.004)
    assert figures["sample_offset_s"] == pytest.approx(45e-12)
    assert figures["slicer_aperture_s"] == pytest.approx(10e-12)


def test_slicer_aperture_in_both_orders():
    early = rx.slicer_figures(slicer_log(rise=(1.05e-9, 1.052e-9), fall=(1.08e-9, 1.083e-9)))
    late = rx.slicer_figures(slicer_log(rise=(1.08e-9, 1.083e-9), fall=(1.05e-9, 1.052e-9)))
    assert early["slicer_aperture_s"] == pytest.approx(33e-12)
    assert late["slicer_aperture_s"] == pytest.approx(33e-12)
    assert early["sample_offset_s"] == pytest.approx(late["sample_offset_s"])


@pytest.mark.parametrize("log", [
    "\n".join(slicer_log().splitlines()[:-1]),
    slicer_log().replace("CLOCK 1.02e-9\n", ""),
    slicer_log(offset=0.0399),
    slicer_log(rise=(1.3e-9, 1.06e-9)),
    slicer_log().replace("OFFSET -0.004", "OFFSET minus"),
])
def test_slicer_refuses_bad_runs(log):
    with pytest.raises(BlockRunError):
        rx.slicer_figures(log)


# Lane comparison

def test_lane_offset_known_answer(tmp_path):
    path = str(tmp_path / "params.txt")
    chain.write_params(path, {"sample_offset_s": 60e-12, "rx_delay_s": 10e-12}, [])
    assert chain.lane_offset_ui(path, {"strobe_offset_ps": 25.0}) == pytest.approx(0.15)
    assert chain.lane_offset_ui(path, {"strobe_offset_ps": -75.0}) == pytest.approx(-0.05)
    with pytest.raises(chain.ChainError):
        chain.lane_offset_ui(path, {"eye_height_mv": 300.0})
