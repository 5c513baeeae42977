# Byte lane model tests
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import synthetic  # noqa: E402
import measure  # noqa: E402

UI_PS = 500.0
FIGURE = re.compile(r"^(model\.\w+) = (\S+)$")
MATCHED = ["+rdrv_ohm=50", "+rodt_ohm=50"]


@pytest.fixture(scope="module")
def top(tmp_path_factory):
    # A missing simulator must fail, not skip
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp must be on PATH"
    folder = tmp_path_factory.mktemp("model")
    sources = sorted(os.path.join(ROOT, "model", name) for name in os.listdir(os.path.join(ROOT, "model"))
                     if name.endswith(".sv"))
    binary = str(folder / "top.vvp")
    print("test_model: compiling the model and its test top", flush=True)
    result = subprocess.run(["iverilog", "-g2012", "-o", binary, *sources,
                             os.path.join(ROOT, "tests/cases/model_top.sv")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return binary


def simulate(binary, params, *args):
    print("test_model: vvp %s %s" % (os.path.basename(str(params)), " ".join(args)), flush=True)
    return subprocess.run(["vvp", "-n", binary, "+params=%s" % params, *args],
                          capture_output=True, text=True, cwd=os.path.dirname(binary))


def figures(result):
    text = result.stdout + result.stderr
    assert result.returncode == 0, text
    assert not re.search(r"^(FATAL|ERROR)", text, re.M), text
    values = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    assert len(values) == 6, text
    return values


def lines(result, prefix):
    return [line.split(":", 1)[1].strip() for line in result.stdout.splitlines() if line.startswith(prefix + ":")]


def params_file(tmp_path, values, name="params.txt"):
    path = tmp_path / name
    synthetic.write(str(path), values, title="# Test input written by tests/test_model.py\n")
    return path


def prbs7_errors(received):
    # PRBS7 repeats every 127 bits, so the best of 127 rotations is the alignment
    assert len(received) >= 254 and set(received) <= {"0", "1"}, received
    sent = "".join(str(bit) for bit in measure.prbs(7, 127, seed=0x7F)) * (len(received) // 127 + 2)
    scores = [(sum(a != b for a, b in zip(received, sent[shift:])), shift) for shift in range(127)]
    return min(scores)


# Known answers

@pytest.mark.parametrize("name, values, header, command", [
    ("model_synthetic.params", synthetic.typical, synthetic.HEADER, "tests/cases/model_synthetic.params"),
    ("model_narrow.params", synthetic.narrow, synthetic.NARROW_HEADER, "--narrow tests/cases/model_narrow.params"),
])
def test_synthetic_file_is_current(tmp_path, name, values, header, command):
    written = tmp_path / name
    synthetic.write(str(written), values(), title=header % command)
    with open(os.path.join(ROOT, "tests", "cases", name)) as handle:
        committed = handle.read().splitlines()
    fresh = written.read_text().splitlines()
    assert len(fresh) == len(committed)

    # Compare values to their printed nine digits, because numpy releases differ in the last one
    for new, old in zip(fresh, committed):
        if new.startswith("#") or old.startswith("#"):
            assert new == old
            continue
        new_words, old_words = new.split(), old.split()
        assert new_words[:2] == old_words[:2] and len(new_words) == len(old_words) == 3, (new, old)
        assert float(new_words[2]) == pytest.approx(float(old_words[2]), rel=1e-8, abs=1e-30), (new, old)


def ideal_offset_ui(code):
    # Rectangle from sample 64 to 95 of UI/32: its 50% step point is at 63.5 samples and its eye
    # centre at 79.5 samples, so the sampling instant lands D(code) + 270 - 250 ps past the centre.
    values = synthetic.typical()
    delay = values["dly_s"][code] * 1e12
    launch = values["strobe_launch_s"][0] * 1e12
    shift = (values["sample_offset_s"][0] - values["rx_delay_s"][0]) * 1e12
    offset = 63.5 * UI_PS / 32 + launch + delay + shift - 79.5 * UI_PS / 32
    return ((offset / UI_PS + 0.5) % 1.0) - 0.5


def test_ideal_pulse_gives_its_height_and_one_ui(top, tmp_path):
    params = params_file(tmp_path, synthetic.ideal(0.6))
    values = figures(simulate(top, params, "+vsel=9", *MATCHED))
    assert values["model.eye_height_mv"] == pytest.approx(600.0, abs=0.5)
    assert values["model.eye_width_ui"] >= 0.98
    assert values["model.noise_rms_mv"] == 0.0
    assert values["model.rj_rms_ps"] == pytest.approx(3.0)


def test_halved_pulse_halves_the_height(top, tmp_path):
    params = params_file(tmp_path, synthetic.ideal(0.3))
    values = figures(simulate(top, params, "+vsel=0", *MATCHED))
    assert values["model.eye_height_mv"] == pytest.approx(300.0, abs=0.5)
    assert values["model.eye_width_ui"] >= 0.97


def test_finer_pulse_step(top, tmp_path):
    # 10 ps samples, 50 a UI, as the block runs write them
    values = synthetic.ideal(0.6)
    shape = [0.0] * 1150
    shape[100:150] = [0.6] * 50
    values.update(pulse_dt=[10e-12], pulse_main=shape, xtalk_a=[0.0] * 1150, xtalk_b=[0.0] * 1150)
    result = figures(simulate(top, params_file(tmp_path, values), "+vsel=9", *MATCHED))
    assert result["model.eye_height_mv"] == pytest.approx(600.0, abs=0.5)
    assert result["model.eye_width_ui"] >= 0.97


def test_first_word_after_oe_rises_is_lost(top):
    # Two words with oe low, and the word taken as oe rises, leave 24 zeros in a stream of ones
    params = os.path.join(ROOT, "tests/cases/model_synthetic.params")
    result = simulate(top, params, "+dly=41", "+words=40", "+ones", "+oe_gap=2")
    figures(result)
    received = lines(result, "received")[0]
    assert set(received) == {"0", "1"}
    assert received.count("0") == 24 and "0" * 24 in received, received


def test_eye_scale_scales_the_pulse(top, tmp_path):
    params = params_file(tmp_path, synthetic.ideal(0.6))
    values = figures(simulate(top, params, "+vsel=0", "+eye_scale=0.5", *MATCHED))
    assert values["model.eye_height_mv"] == pytest.approx(300.0, abs=0.5)


def test_eye_scale_keeps_the_mean_level(top, tmp_path):
    # A 120 mV eye about the 300 mV mean stays open at a vref of 295 mV
    params = params_file(tmp_path, synthetic.ideal(0.6))
    values = figures(simulate(top, params, "+vsel=9", "+eye_scale=0.2", *MATCHED))
    assert values["model.eye_height_mv"] == pytest.approx(120.0, abs=0.5)
    assert values["model.eye_width_ui"] >= 0.97


def test_tap_halves_the_ideal_eye_at_code_12(top, tmp_path):
    # Levels (48 - 2k) / 48 apart, so 12 units of post tap leave half the height
    params = params_file(tmp_path, synthetic.ideal(0.6))
    values = figures(simulate(top, params, "+vsel=9", "+tap=12", *MATCHED))
    assert values["model.eye_height_mv"] == pytest.approx(300.0, abs=0.5)


def test_tap_opens_the_lossy_eye(top):
    # De-emphasis of the right sign opens the synthetic channel's eye, of the wrong sign shuts it
    params = os.path.join(ROOT, "tests/cases/model_synthetic.params")
    plain = figures(simulate(top, params, "+tap=0", *MATCHED))
    emphasised = figures(simulate(top, params, "+tap=4", *MATCHED))
    assert emphasised["model.eye_height_mv"] > plain["model.eye_height_mv"] + 10


def test_termination_divides_the_level(top, tmp_path):
    # 50 ohm driver into 100 ohm gives 2/3 of the level, against 1/2 when the pulse was taken
    params = params_file(tmp_path, synthetic.ideal(0.3))
    values = figures(simulate(top, params, "+vsel=9", "+rdrv_ohm=50", "+rodt_ohm=100"))
    assert values["model.eye_height_mv"] == pytest.approx(400.0, abs=0.5)


@pytest.mark.parametrize("code", [0, 20, 45])
def test_sampling_instant_against_the_eye_centre(top, tmp_path, code):
    params = params_file(tmp_path, synthetic.ideal(0.6))
    values = figures(simulate(top, params, "+vsel=9", "+dly=%d" % code, *MATCHED))
    assert values["model.sample_offset_ui"] == pytest.approx(ideal_offset_ui(code), abs=0.01)


def test_margin_takes_jitter_and_aperture(top, tmp_path):
    # The sampling point sits 0.178 UI after the centre of a 1 UI eye
    values = synthetic.ideal(0.6)
    values.update(rj_rms_s=[0.0], slicer_aperture_s=[0.0], ckf_skew_s=[0.0])
    bare = figures(simulate(top, params_file(tmp_path, values), "+vsel=9", "+dly=20", *MATCHED))
    values.update(rj_rms_s=[5e-12], slicer_aperture_s=[20e-12])
    loaded = figures(simulate(top, params_file(tmp_path, values, "jitter.txt"), "+vsel=9", "+dly=20", *MATCHED))
    assert bare["model.margin_ui"] == pytest.approx(0.5 - ideal_offset_ui(20), abs=0.01)
    assert bare["model.margin_ui"] - loaded["model.margin_ui"] == pytest.approx((7.03 * 5 + 10) / UI_PS, abs=0.002)


def test_eye_matches_the_lane_measurement(top):
    # The same pattern built here from the synthetic pulses and measured by benches/measure.py
    values = synthetic.typical()
    count = 320
    waveform = None
    for key, order, seed in (("pulse_main", 7, 0x7F), ("xtalk_a", 15, 0x1ACE), ("xtalk_b", 15, 0x2BAD)):
        stream = measure.prbs(order, count, seed=seed)
        impulses = [0.0] * (32 * count)
        impulses[::32] = stream
        part = np.convolve(impulses, values[key])[:32 * count]
        waveform = part if waveform is None else waveform + part
        if key == "pulse_main":
            bits = stream
    time = np.arange(32 * count) * synthetic.DT
    vref = values["vref_v"][20]
    lane = measure.eye(time, waveform, synthetic.UI, bits[:274], 0.0, vref, settle_ui=20)

    # Sampling instant of slicer r at dly 32 against the centre that the lane finds
    result = figures(simulate(top, os.path.join(ROOT, "tests/cases/model_synthetic.params"), "+dly=32", *MATCHED))
    pulse = values["pulse_main"]
    levels = np.array([sum(pulse[index::-32]) for index in range(len(pulse))])
    half = levels[-1] / 2
    first = int(np.argmax(levels >= half))
    t50 = time[first - 1] + (half - levels[first - 1]) / (levels[first] - levels[first - 1]) * synthetic.DT
    instant = t50 + values["strobe_launch_s"][0] + values["dly_s"][32] + values["sample_offset_s"][0] \
        - values["rx_delay_s"][0]
    offset = ((instant - lane["delay_s"] - synthetic.UI / 2) / synthetic.UI + 0.5) % 1.0 - 0.5

    assert result["model.eye_height_mv"] == pytest.approx(1e3 * lane["height"], abs=1.0)
    assert result["model.eye_width_ui"] == pytest.approx(lane["width_ui"], abs=0.01)
    assert result["model.sample_offset_ui"] == pytest.approx(offset, abs=0.01)


@pytest.mark.parametrize("skew_ps", [50.0, -100.0])
def test_margin_takes_the_worse_slicer(top, tmp_path, skew_ps):
    # ckf_skew moves slicer f past slicer r (50 ps) or back towards the centre (-100 ps)
    values = synthetic.ideal(0.6)
    values.update(rj_rms_s=[0.0], slicer_aperture_s=[0.0], ckf_skew_s=[skew_ps * 1e-12])
    result = figures(simulate(top, params_file(tmp_path, values), "+vsel=9", "+dly=20", *MATCHED))
    offsets = (ideal_offset_ui(20), ideal_offset_ui(20) + skew_ps / UI_PS)
    assert result["model.margin_ui"] == pytest.approx(0.5 - max(abs(offset) for offset in offsets), abs=0.01)


# Traffic through the slicers and demux

def test_centred_strobe_receives_prbs7(top):
    result = simulate(top, os.path.join(ROOT, "tests/cases/model_synthetic.params"), "+dly=41", "+words=80")
    values = figures(result)
    assert abs(values["model.sample_offset_ui"]) < 0.05
    errors, _ = prbs7_errors(lines(result, "received")[0])
    assert errors == 0


def test_strobe_starts_when_dly_is_known(top):
    # The edges that would have left the line before dly was known are skipped
    result = simulate(top, os.path.join(ROOT, "tests/cases/model_synthetic.params"), "+late_dly", "+dly=41",
                      "+words=80")
    figures(result)
    errors, _ = prbs7_errors(lines(result, "received")[0][16:])
    assert errors == 0


def test_strobe_on_the_data_edge_makes_errors(top):
    result = simulate(top, os.path.join(ROOT, "tests/cases/model_synthetic.params"), "+dly=0", "+words=80")
    values = figures(result)
    assert abs(values["model.sample_offset_ui"]) > 0.45
    errors, _ = prbs7_errors(lines(result, "received")[0])
    assert errors > 10


def test_dly_jump_swallows_a_pulse_and_slips_two_bits(top):
    # One UI earlier in one jump loses a strobe pulse, one code at a time does not
    params = os.path.join(ROOT, "tests/cases/model_synthetic.params")
    latency = {}
    for mode in ("jump", "walk"):
        result = simulate(top, params, "+dly=41", "+%s=14" % mode, "+words=80")
        figures(result)
        before_errors, before = prbs7_errors(lines(result, "received")[0])
        after_errors, after = prbs7_errors(lines(result, "after")[0])
        assert before_errors == 0 and after_errors == 0
        latency[mode] = (after - before) % 127
        assert int(lines(result, "swallowed")[0]) == (1 if mode == "jump" else 0)
    assert (latency["jump"] - latency["walk"]) % 127 in (2, 125)


def test_cal_reads_the_sign_of_the_trim(top):
    # trim_v is -39.7 mV at code 0 and +38 mV at code 31, far beyond the offsets
    params = os.path.join(ROOT, "tests/cases/model_synthetic.params")
    low = simulate(top, params, "+cal", "+trim0=0", "+trim1=0", "+words=20")
    high = simulate(top, params, "+cal", "+trim0=31", "+trim1=31", "+words=20")
    figures(low)
    figures(high)
    assert set(lines(low, "received")[0]) == {"1"}
    assert set(lines(high, "received")[0]) == {"0"}


def test_far_end_dram_returns_the_data(top):
    # The DRAM's read strobe is edge-aligned, so the code that centres it is found from the
    # offset at one code and the line's step (18.3 ps in the synthetic file)
    params = os.path.join(ROOT, "tests/cases/model_synthetic.params")
    first = figures(simulate(top, params, "+far_end=dram", "+vsel=4", "+dly=32"))
    code = 32 - round(first["model.sample_offset_ui"] * UI_PS / 18.25)
    result = simulate(top, params, "+far_end=dram", "+vsel=4", "+dly=%d" % code, "+words=80")
    values = figures(result)
    assert abs(values["model.sample_offset_ui"]) < 0.05
    assert 250 < values["model.eye_height_mv"] < 600
    assert prbs7_errors(lines(result, "received")[0])[0] == 0


# Impedance calibration comparator

def comparator(result):
    assert result.returncode == 0, result.stdout + result.stderr
    return [line.split()[-1] for line in lines(result, "zq")]


def test_comparator_follows_the_pull_up(top):
    # Replica zpu 0, 21, 42, 63 against rzq, then zpd 42, 47, 63 against the pull-up at zpu 30,
    # on a replica line of 100 ps that settles within the 1 ns before each zck edge
    # Two pull-up units put rzq at 0.327, 0.341 and 0.353 of vdd for zpu 21, 42 and 63 against
    # the VDD/3 tap and 4 mV of offset. Four pull-down units under two pull-up units put the
    # node at 0.3369, 0.3338 and 0.3246 of vdd, and zpd 47 reads 1 only because the pull-down's
    # tap lies 1.2% below VDD/3.
    params = os.path.join(ROOT, "tests/cases/model_synthetic.params")
    fast = "+zq_settle_s=1e-10"
    assert comparator(simulate(top, params, fast)) == ["0", "0", "1", "1", "1", "1", "0"]
    assert comparator(simulate(top, params, fast, "+rzq_ohm=1e9"))[:4] == ["1"] * 4
    assert comparator(simulate(top, params, fast, "+rzq_ohm=0.1"))[:4] == ["0"] * 4


def test_comparator_reads_the_unsettled_replica(top):
    # At the default 200 ns the replica has barely left zpu 30, where two units null rzq 4 mV
    # short of the tap, when zck rises 1 ns after each step, so zpu 42 and 63 read 0 too
    params = os.path.join(ROOT, "tests/cases/model_synthetic.params")
    assert comparator(simulate(top, params))[:4] == ["0"] * 4


@pytest.mark.parametrize("argument, tau", [(None, 200e-9), ("+zq_settle_s=1e-7", 1e-7)])
def test_replica_leg_settles_exponentially(top, argument, tau):
    # zpu 0, then 63 for 200 ns, then 21 for 100 ns at zcu 6, each step from where the leg stood
    params = os.path.join(ROOT, "tests/cases/model_synthetic.params")
    result = simulate(top, params, "+settle_probe", *([argument] if argument else []))
    legs = [float(line.split()[-1]) for line in lines(result, "leg")]
    table = synthetic.typical()["r_zq_pu"]
    start, high, low = (table[6 * 64 + fine] / 2 for fine in (0, 63, 21))
    middle = high + (start - high) * np.exp(-200e-9 / tau)
    expected = [start, start, middle, low + (middle - low) * np.exp(-100e-9 / tau)]
    print("legs %s, expected %s" % (legs, expected))
    assert legs == pytest.approx(expected, abs=1e-3)


# Parameter reader

def broken(tmp_path, edit):
    path = tmp_path / "broken.txt"
    text = open(os.path.join(ROOT, "tests/cases/model_synthetic.params")).read()
    path.write_text(edit(text))
    return path


def stops(result, *words):
    text = result.stdout + result.stderr
    assert result.returncode != 0, text
    assert re.search(r"^FATAL", text, re.M), text
    for word in words:
        assert word in text, text


def test_missing_file_stops(top, tmp_path):
    stops(simulate(top, tmp_path / "absent.txt"), "absent.txt")


def test_missing_params_plusarg_stops(top):
    result = subprocess.run(["vvp", "-n", top], capture_output=True, text=True, cwd=os.path.dirname(top))
    stops(result, "+params")


def test_garbled_line_stops(top, tmp_path):
    path = broken(tmp_path, lambda text: text.replace("rzq_ohm 0 600\n", "rzq_ohm 0 6o0\n"))
    stops(simulate(top, path), "broken.txt line", "rzq_ohm 0 6o0")


def test_fractional_index_stops(top, tmp_path):
    path = broken(tmp_path, lambda text: text.replace("rzq_ohm 0 600\n", "rzq_ohm 0.5 600\n"))
    stops(simulate(top, path), "broken.txt line")


def test_extra_field_stops(top, tmp_path):
    path = broken(tmp_path, lambda text: text.replace("rzq_ohm 0 600\n", "rzq_ohm 0 600 1\n"))
    stops(simulate(top, path), "broken.txt line")


def test_unknown_key_stops(top, tmp_path):
    path = broken(tmp_path, lambda text: text + "rzq_ohms 0 600\n")
    stops(simulate(top, path), "unknown key rzq_ohms")


def test_missing_key_stops(top, tmp_path):
    path = broken(tmp_path, lambda text: text.replace("rj_rms_s 0 3e-12\n", ""))
    stops(simulate(top, path), "rj_rms_s is missing")


def test_table_of_eight_coarse_codes_stops(top, tmp_path):
    # A file written for the 3-bit coarse code holds 512 entries a unit table
    values = synthetic.typical()
    for key in ("r_unit_pu", "r_unit_pd", "r_zq_pu", "r_zq_pd"):
        values[key] = values[key][:512]
    stops(simulate(top, params_file(tmp_path, values)), "r_unit_pu has 512 entries, 1024 expected")


def test_pull_down_table_of_sixteen_coarse_codes_stops(top, tmp_path):
    # A file written for the 4-bit pull-down coarse code holds 1024 entries a pull-down table
    values = synthetic.typical()
    for key in ("r_unit_pd", "r_zq_pd"):
        values[key] = values[key][:1024]
    stops(simulate(top, params_file(tmp_path, values)), "r_unit_pd has 1024 entries, 2048 expected")


def test_missing_settling_stops(top, tmp_path):
    path = broken(tmp_path, lambda text: text.replace("zq_settle_s 0 2e-07\n", ""))
    stops(simulate(top, path), "zq_settle_s is missing")


@pytest.mark.parametrize("value", ["0", "1e-4"])
def test_settling_out_of_range_stops(top, tmp_path, value):
    path = broken(tmp_path, lambda text: text.replace("zq_settle_s 0 2e-07\n", "zq_settle_s 0 %s\n" % value))
    stops(simulate(top, path), "zq_settle_s index 0 value")


def test_missing_index_stops(top, tmp_path):
    path = broken(tmp_path, lambda text: re.sub(r"^dly_s 17 .*\n", "", text, flags=re.M))
    stops(simulate(top, path), "dly_s index 17 is missing")


def test_gap_in_a_pulse_stops(top, tmp_path):
    path = broken(tmp_path, lambda text: re.sub(r"^pulse_main 100 .*\n", "", text, flags=re.M))
    stops(simulate(top, path), "pulse_main index 100 is missing")


def test_repeated_index_stops(top, tmp_path):
    path = broken(tmp_path, lambda text: text + "vref_v 3 0.3\n")
    stops(simulate(top, path), "vref_v index 3 appears twice")


def test_out_of_range_value_stops(top, tmp_path):
    path = broken(tmp_path, lambda text: text.replace("rzq_ohm 0 600\n", "rzq_ohm 0 -600\n"))
    stops(simulate(top, path), "rzq_ohm index 0 value -600")


def test_out_of_range_index_stops(top, tmp_path):
    path = broken(tmp_path, lambda text: text + "trim_v 32 0.01\n")
    stops(simulate(top, path), "trim_v index 32 is out of range")


def test_non_monotonic_delay_stops(top, tmp_path):
    values = synthetic.typical()
    values["dly_s"][30] = values["dly_s"][29]
    stops(simulate(top, params_file(tmp_path, values)), "dly_s is not monotonic at code 30")


def test_unknown_far_end_stops(top):
    stops(simulate(top, os.path.join(ROOT, "tests/cases/model_synthetic.params"), "+far_end=both"), "both")


def test_unknown_code_stops(top):
    stops(simulate(top, os.path.join(ROOT, "tests/cases/model_synthetic.params"), "+unknown_tap"),
          "DQ 0 has an unknown code")


def test_ramps_are_not_modelled(top):
    stops(simulate(top, os.path.join(ROOT, "tests/cases/model_synthetic.params"), "+vdd_ramp"), "not modelled")


def test_missing_edge_counts_stop(top, tmp_path):
    path = broken(tmp_path, lambda text: re.sub(r"^strobe_edges .*\n", "", text, flags=re.M))
    stops(simulate(top, path), "strobe_edges is missing")


def test_one_edge_count_stops(top, tmp_path):
    path = broken(tmp_path, lambda text: text.replace("strobe_edges 1 4\n", ""))
    stops(simulate(top, path), "strobe_edges has 1 entries, 2 expected")


@pytest.mark.parametrize("launched, kept", [("4", "3.5"), ("4", "5"), ("0", "0"), ("4.25", "4")])
def test_garbled_edge_counts_stop(top, tmp_path, launched, kept):
    counts = "strobe_edges 0 %s\nstrobe_edges 1 %s\n" % (launched, kept)
    path = broken(tmp_path, lambda text: text.replace("strobe_edges 0 4\nstrobe_edges 1 4\n", counts))
    stops(simulate(top, path), "is not a count of launch edges")


def test_lost_edges_close_the_eye(top, tmp_path):
    # The data eye itself stays open, and only the strobe closes it
    params = os.path.join(ROOT, "tests/cases/model_synthetic.params")
    plain = figures(simulate(top, params))
    result = simulate(top, broken(tmp_path, lambda text: text.replace("strobe_edges 1 4\n", "strobe_edges 1 1\n")))
    values = figures(result)
    assert "the strobe lost 3 of 4 edges at the far end, so the eye is closed" in result.stdout
    assert "the data alone gives %.2f mV" % plain["model.eye_height_mv"] in result.stdout
    assert values["model.eye_height_mv"] == 0.0 and values["model.eye_width_ui"] == 0.0
    assert values["model.margin_ui"] == -0.5 and values["model.sample_offset_ui"] == 0.5
    assert values["model.rj_rms_ps"] == plain["model.rj_rms_ps"]


def test_more_edges_kept_in_a_longer_run_change_nothing(top, tmp_path):
    params = os.path.join(ROOT, "tests/cases/model_synthetic.params")
    longer = broken(tmp_path, lambda text: text.replace("strobe_edges 0 4\nstrobe_edges 1 4\n",
                                                       "strobe_edges 0 8\nstrobe_edges 1 8\n"))
    assert figures(simulate(top, longer)) == figures(simulate(top, params))
