# Strobe delay codes that pass or lose the strobe, from the block runs to the lane
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import blockrun_strobe as strobe  # noqa: E402
import chain  # noqa: E402
import dly_edges  # noqa: E402
import synthetic  # noqa: E402
from blockrun_deck import BlockRunError  # noqa: E402
from test_strobe_edges import run_model, top  # noqa: E402,F401

RECORDED = os.path.join(ROOT, "tests", "cases", "dly_edges_lost.txt")
PAD = [1.25e-9 + k * strobe.PERIOD for k in range(strobe.STROBE_CYCLES)]


def edges(delay, ckr=3, ckf=True, skew=-120e-12):
    """Edges of a line that passes the last ckr edges with delay after their pad edges."""
    rising = np.array(PAD[strobe.STROBE_CYCLES - ckr:]) + delay
    return {"stop": 13.5e-9, "pad_rise": np.array(PAD), "ckr_rise": rising,
            "ckf_rise": rising + strobe.PERIOD / 2 + skew if ckf else rising[:0]}


def line(lost_from=None, codes=strobe.DLY_CODES, step=10e-12):
    """Timing of a line of 1 ns plus step a code, losing the strobe from code lost_from up."""
    timing = {}
    for code in codes:
        lost = lost_from is not None and code >= lost_from
        timing[code] = strobe.code_timing(code, edges(1e-9 + code * step, ckr=0 if lost else 3))
    return timing


def recorded():
    with open(RECORDED) as f:
        found = dly_edges.read_edges(f.read())
    return {code: strobe.code_timing(code, value) for code, value in found.items()}


# One code

def test_code_timing_known_answer():
    delay, skew = strobe.code_timing(5, edges(2.5e-9, skew=-120e-12))
    assert delay == pytest.approx(2.5e-9, abs=1e-15)
    assert skew == pytest.approx(-120e-12, abs=1e-15)


def test_code_timing_takes_the_last_edges():
    # Four ckr edges pair with the four pad edges, so the delay is still the last pair's
    assert strobe.code_timing(5, edges(3e-9, ckr=4))[0] == pytest.approx(3e-9, abs=1e-15)


@pytest.mark.parametrize("ckr, ckf", [(2, True), (0, True), (3, False)])
def test_code_timing_loses_the_strobe(ckr, ckf):
    assert strobe.code_timing(5, edges(2.5e-9, ckr=ckr, ckf=ckf)) is None


@pytest.mark.parametrize("change", [
    lambda e: e.update(pad_rise=e["pad_rise"][1:]),
    lambda e: e.update(ckr_rise=np.append(e["ckr_rise"], [9e-9, 10e-9])),
    lambda e: e.update(stop=e["ckr_rise"][-1] + 1e-9),
])
def test_code_timing_refuses_a_bad_run(change):
    value = edges(2.5e-9)
    change(value)
    with pytest.raises(BlockRunError):
        strobe.code_timing(5, value)


# Table and pass flags

def test_every_code_passes_known_answer():
    table, passes, undecided, skew, error = strobe.dly_figures(line())
    assert table[37] == pytest.approx(1.37e-9, abs=1e-15) and table[63] == pytest.approx(1.63e-9, abs=1e-15)
    assert passes == [1] * 64 and undecided == []
    assert skew == pytest.approx(-120e-12) and error == pytest.approx(0.0, abs=1e-15)


def test_small_remainder_is_spread_over_the_set_bits():
    timing = line()
    timing[63] = (timing[63][0] + 3e-12, timing[63][1])
    table, _, _, _, error = strobe.dly_figures(timing)
    assert error == pytest.approx(3e-12)
    assert table[63] == pytest.approx(1.633e-9, abs=1e-15)
    assert table[32] == pytest.approx(1.32e-9 + 0.5e-12, abs=1e-15)


@pytest.mark.parametrize("change", [
    lambda t: t.pop(16),
    lambda t: t.update({63: (t[63][0] + 30e-12, t[63][1])}),
    lambda t: t.update({32: (t[0][0] - 100e-12, t[32][1])}),
])
def test_dly_figures_refuse(change):
    timing = line()
    change(timing)
    with pytest.raises(BlockRunError):
        strobe.dly_figures(timing)


def bent(code):
    """Delay of a line whose codes do not add: 10 ps a code and 0.05 ps a code squared."""
    return 1e-9 + code * 10e-12 + code * code * 0.05e-12


def bent_line(codes):
    return {code: strobe.code_timing(code, edges(bent(code))) for code in codes}


def test_weights_miss_asks_for_every_code():
    # The single bits add to 698.25 ps at code 63, which takes 828.45 ps
    with pytest.raises(strobe.WeightsMiss, match="miss code 63 by 130.2 ps"):
        strobe.dly_figures(bent_line(strobe.DLY_CODES))


def test_every_code_keeps_its_own_delay():
    table, passes, undecided, _, error = strobe.dly_figures(bent_line(range(64)))
    assert table[37] == pytest.approx(bent(37), abs=1e-15) and table[63] == pytest.approx(bent(63), abs=1e-15)
    assert passes == [1] * 64 and undecided == [] and error == pytest.approx(130.2e-12, abs=1e-15)


def test_every_code_gives_lost_codes_the_bit_weights():
    timing = bent_line(range(64))
    for code in range(48, 64):
        timing[code] = None
    table, passes, _, _, _ = strobe.dly_figures(timing)
    assert passes == [1] * 48 + [0] * 16
    assert table[47] == pytest.approx(bent(47), abs=1e-15)
    # Code 48 takes the weights of bits 4 and 5 and the miss at code 47 is not spread
    assert table[48] == pytest.approx(bent(0) + (bent(16) - bent(0)) + (bent(32) - bent(0)), abs=1e-15)


def test_strobe_codes_runs_every_code_after_a_miss(tmp_path, monkeypatch):
    runs = []
    monkeypatch.setattr(strobe, "dly_timing", lambda folder, vdd, codes: bent_line(codes))
    monkeypatch.setattr(chain, "run_decks", lambda decks, jobs: runs.append([name for name, _ in decks]) or {})
    monkeypatch.setattr(strobe, "dly_deck", lambda env, folder, kind, terms, codes: type(
        "Deck", (), {"write": lambda self, path: runs.append(list(codes))})())
    print("test_strobe_codes: strobe codes of a line whose bits do not add", flush=True)
    dly = chain.strobe_codes({}, str(tmp_path), "terms", 1.8, 2, {})
    assert runs[:-1] == [[code for code in range(64) if code not in strobe.DLY_CODES][k:k + 4] for k in range(0, 56, 4)]
    assert runs[-1] == ["dly_every%d" % k for k in range(14)]
    assert dly["values"]["dly_s"][37] == pytest.approx(bent(37), abs=1e-15)
    assert dly["values"]["dly_pass"] == [1] * 64
    assert dly["header"] == ["the bit weights miss code 63 by 130.2 ps, so the line ran at every code and each passing"
                             " code keeps its own delay."]


def test_lost_top_code_leaves_the_range_above_the_last_pass_undecided():
    table, passes, undecided, _, error = strobe.dly_figures(line(lost_from=40))
    assert passes[:33] == [1] * 33 and passes[63] == 0
    assert undecided == list(range(33, 63))
    assert error is None
    picks = strobe.probe_codes(table, undecided, 6)
    assert len(picks) == 6 and picks == sorted(picks) and 33 < picks[0] and picks[-1] < 62


def test_probes_settle_the_boundary():
    timing = line(lost_from=40)
    for _ in range(chain.PROBE_ROUNDS):
        table, passes, undecided, _, _ = strobe.dly_figures(timing)
        if not undecided:
            break
        timing.update(line(lost_from=40, codes=strobe.probe_codes(table, undecided, chain.PROBE_CODES)))
    assert undecided == []
    assert passes == [1] * 40 + [0] * 24


def test_shortest_lost_code_decides_in_both_orders():
    # A lost code of shorter delay rules, whichever order the runs come in
    for codes in ((0, 1, 2, 4, 8, 16, 32, 63, 48), (48, 63, 32, 16, 8, 4, 2, 1, 0)):
        timing = {code: line(lost_from=48, codes=(code,))[code] for code in codes}
        _, passes, undecided, _, _ = strobe.dly_figures(timing)
        assert passes[47] == 0 and passes[48] == 0 and passes[32] == 1
        assert undecided == list(range(33, 48))


def test_lost_single_bit_takes_twice_the_bit_below():
    timing = line(lost_from=32)
    table, passes, undecided, _, _ = strobe.dly_figures(timing)
    assert table[32] == pytest.approx(1e-9 + 2 * 160e-12, abs=1e-15)
    assert passes[:17] == [1] * 17 and passes[32:] == [0] * 32 and undecided == list(range(17, 32))


def test_no_code_passes():
    table, passes, undecided, skew, error = strobe.dly_figures(line(lost_from=0))
    assert passes == [0] * 64 and undecided == [] and skew is None and error is None


# Recorded ss_cold run

def test_recorded_run_loses_the_top_range():
    table, passes, undecided, skew, error = strobe.dly_figures(recorded())
    assert passes == [1] * 44 + [0] * 20 and undecided == []
    assert 3.70e-9 < table[0] < 3.80e-9 and table[32] - table[0] == pytest.approx(634.6e-12, abs=1e-12)
    assert all(later > earlier for earlier, later in zip(table, table[1:]))
    assert skew == pytest.approx(-150.0e-12, abs=0.5e-12) and abs(error) < 5e-12


def test_recorded_sweep_alone_leaves_the_range_to_probe():
    timing = {code: value for code, value in recorded().items() if code in strobe.DLY_CODES}
    assert timing[63] is None and timing[32] is not None
    _, passes, undecided, _, _ = strobe.dly_figures(timing)
    assert passes[:33] == [1] * 33 and undecided == list(range(33, 63))


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("code 0 stop 1.35e-08\n", ""),
    lambda text: text.replace("code 1 ckr_rise 6.03626e-09", "code 1 ckr_rise six"),
    lambda text: text.replace("code 2 stop", "code 2 halt"),
    lambda text: text + "code 1 ckf_rise 1e-9\n",
    lambda text: "# nothing\n",
])
def test_recorded_edges_refuse_a_garbled_file(edit):
    with open(RECORDED) as f:
        text = edit(f.read())
    with pytest.raises(ValueError):
        dly_edges.read_edges(text)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(BlockRunError):
        dly_edges.write_edges(str(tmp_path), 1.71, sys.stdout)


def test_header_names_the_lost_range():
    assert chain.code_ranges([44, 45, 46, 63, 5]) == "5, 44 to 46, 63"


# Carried into the model

def lost_params(tmp_path, lost_from):
    values = synthetic.typical()
    values["dly_pass"] = [int(code < lost_from) for code in range(64)]
    return chain.write_params(str(tmp_path / "lost.params"), values, ["test input"])


def test_model_closes_the_eye_at_a_lost_code(top, tmp_path):
    result, text = run_model(top, lost_params(tmp_path, 40), "+dly=41")
    assert result.returncode == 0 and "the strobe path loses the strobe at dly 41, so the eye is closed" in text, text
    assert "model.eye_width_ui = 0.000" in text


def test_model_keeps_the_eye_at_a_passing_code(top, tmp_path):
    _, lost = run_model(top, lost_params(tmp_path, 40), "+dly=32")
    _, whole = run_model(top, os.path.join(ROOT, "tests", "cases", "model_synthetic.params"), "+dly=32")
    assert [line for line in lost.splitlines() if line.startswith("model.")] == \
        [line for line in whole.splitlines() if line.startswith("model.")]
    assert "loses the strobe" not in lost


def test_model_with_no_passing_code_needs_no_timing(top, tmp_path):
    values = synthetic.typical()
    values["dly_pass"] = [0] * 64
    for key in ("dly_s", "ckf_skew_s"):
        values.pop(key)
    result, text = run_model(top, chain.write_params(str(tmp_path / "dead.params"), values, ["test input"]))
    assert result.returncode == 0 and "the strobe path loses the strobe at every dly code" in text, text


@pytest.mark.parametrize("edit, message", [
    (lambda values: values.pop("dly_pass"), "key dly_pass is missing"),
    (lambda values: values.update(dly_pass=[1] * 63), "key dly_pass has 63 entries"),
    (lambda values: values["dly_pass"].__setitem__(7, 0.5), "dly_pass 7 is 0.5, not 0 or 1"),
])
def test_model_refuses_bad_pass_flags(top, tmp_path, edit, message):
    values = synthetic.typical()
    edit(values)
    result, text = run_model(top, chain.write_params(str(tmp_path / "bad.params"), values, ["test input"]))
    assert result.returncode != 0 and message in text, text


def test_training_keeps_to_the_passing_codes(tmp_path):
    # The synthetic corner trains dly 13 with every code passing
    print("test_strobe_codes: training on the model with the strobe lost from dly 10", flush=True)
    codes, values = chain.train({}, lost_params(tmp_path, 10), str(tmp_path))
    output = (tmp_path / "train_loopback_all" / "vvp.log").read_text()
    assert "status.train = 1" in output
    assert codes["dly"] < 10 and values["eye_width_ui"] > 0


# Lane on a lost strobe

@pytest.mark.parametrize("launched, passes, reason", [
    ([5, 4], [1] * 64, "the strobe lost 1 of 5 edges at the far end"),
    ([4, 4], [1] * 10 + [0] * 54, "the strobe path loses the strobe at dly 13"),
])
def test_lane_runs_on_a_lost_strobe(tmp_path, monkeypatch, capsys, launched, passes, reason):
    values = synthetic.typical()
    values.update(strobe_edges=launched, dly_pass=passes)
    params = chain.write_params(str(tmp_path / "params.txt"), values, ["test input"])
    codes = dict(zcu=6, zpu=33, zcd=6, zpd=39, tap=0, vsel=17, trim0=14, trim1=11, dly=13)
    monkeypatch.setattr(chain.benchenv, "environment",
                        lambda *args: {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "ss_cold"})
    monkeypatch.setattr(chain, "block_runs", lambda *args, **kwargs: params)
    monkeypatch.setattr(chain, "train", lambda *args, **kwargs: (codes, {"eye_height_mv": 0.0}))
    lane = type(sys)("lane")
    lane.run_lane = lambda env, given, run_dir: {"bits": 256, "errors": 131, "eye_height_mv": 0.0}
    monkeypatch.setitem(sys.modules, "lane", lane)
    monkeypatch.setattr(sys, "argv", ["chain.py", "lane"])
    print("test_strobe_codes: lane command behind a lost strobe", flush=True)
    with pytest.raises(SystemExit) as stop:
        chain.main()
    assert stop.value.code == 1
    output = capsys.readouterr()
    assert reason + ", so the lane runs" in output.err
    assert "errors = 131" in output.out and "bits = 256" in output.out
