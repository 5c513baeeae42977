# Logic tests
import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402

SYNTHETIC = os.path.join(ROOT, "tests", "cases", "model_synthetic.params")
RTL = sorted(os.path.join("rtl", name) for name in os.listdir(os.path.join(ROOT, "rtl")) if name.endswith(".sv"))
MODEL = sorted(os.path.join("model", name) for name in os.listdir(os.path.join(ROOT, "model")) if name.endswith(".sv"))


def build(tmp_path, top, sources, root=ROOT):
    out = str(tmp_path / ("%s.vvp" % top))
    print("compiling %s" % top)
    result = subprocess.run(["iverilog", "-g2012", "-o", out, "-s", top] + sources, cwd=root,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return out


def simulate(vvp, arguments, cwd):
    print("running %s %s" % (os.path.basename(vvp), " ".join(arguments)))
    result = subprocess.run(["vvp", "-n", vvp] + arguments, cwd=cwd, capture_output=True, text=True)
    return result.stdout + result.stderr, result.returncode


def figure(text, name):
    match = re.search(r"^%s = (-?\d+)\s*$" % name, text, re.M)
    assert match, "no %s line in:\n%s" % (name, text[-2000:])
    return int(match.group(1))


@pytest.mark.parametrize("order", [7, 15, 31])
def test_generator_matches_prbs(tmp_path, order):
    vvp = build(tmp_path, "prbs_test", ["rtl/prbs_gen.sv", "rtl/prbs_check.sv", "tb/prbs_test.sv"])
    text, code = simulate(vvp, ["+order=%d" % {7: 0, 15: 1, 31: 2}[order]], str(tmp_path))
    assert code == 0
    words = [int(value) for value in re.findall(r"^word \d+ = (\d+)", text, re.M)]
    bits = measure.prbs(order, 16 * len(words), (1 << order) - 1)
    expected = [sum(bit << j for j, bit in enumerate(bits[16 * k:16 * k + 16])) for k in range(len(words))]
    assert len(words) == 40 and words == expected
    assert figure(text, "errors") == 0


def test_checker_counts_a_flipped_bit(tmp_path):
    vvp = build(tmp_path, "prbs_test", ["rtl/prbs_gen.sv", "rtl/prbs_check.sv", "tb/prbs_test.sv"])
    text, code = simulate(vvp, ["+order=0", "+flip=20"], str(tmp_path))
    assert code == 0 and figure(text, "errors") == 1


def test_reset_leaves_no_unknown_output(tmp_path):
    vvp = build(tmp_path, "reset_test", RTL + ["tb/reset_test.sv"])
    text, code = simulate(vvp, [], str(tmp_path))
    assert code == 0 and figure(text, "unknown_outputs") == 0


def patched_copy(tmp_path, name, old, new):
    """A copy of rtl/ and tb/ with one text of rtl/NAME replaced, as the root of a build."""
    copy = tmp_path / "tree"
    shutil.copytree(os.path.join(ROOT, "rtl"), copy / "rtl")
    shutil.copytree(os.path.join(ROOT, "tb"), copy / "tb")
    path = copy / "rtl" / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return str(copy)


def test_reset_test_sees_a_flop_without_reset(tmp_path):
    # Drop the reset value of rrst in a copy, which leaves it unknown until the first clock
    copy = patched_copy(tmp_path, "jdq_ctrl.sv", "            rrst <= 1'b1;\n", "")
    vvp = build(tmp_path, "reset_test", RTL + ["tb/reset_test.sv"], root=copy)
    text, code = simulate(vvp, [], str(tmp_path))
    assert code == 0 and figure(text, "unknown_outputs") >= 1


RELEASE = ["rtl/reset_sync.sv", "rtl/sync2.sv", "rtl/rx_deser.sv", "tb/rx_release_test.sv"]


def test_receive_ring_starts_on_the_third_edge_at_every_release_phase(tmp_path):
    vvp = build(tmp_path, "rx_release_test", RELEASE)
    text, code = simulate(vvp, [], str(tmp_path))
    starts = re.findall(r"^rx_release: phase (\d+) ps, ring starts on falling edge (\d+)$", text, re.M)
    assert code == 0 and len(starts) == 20
    assert all(edge == "3" for _, edge in starts)
    assert figure(text, "failures") == 0


def test_release_test_sees_an_unheld_second_slot(tmp_path):
    # Take the hold off slot 1 in a copy, which lets a second slot turn hot during reset
    copy = patched_copy(tmp_path, "rx_deser.sv", "slot[0] && rst_n_rck", "slot[0]")
    vvp = build(tmp_path, "rx_release_test", RELEASE, root=copy)
    text, code = simulate(vvp, [], str(tmp_path))
    assert code == 0 and figure(text, "failures") > 0


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bench")
    return build(folder, "logic_bench", RTL + MODEL + ["tb/train.sv", "tb/logic_bench.sv"]), str(folder)


def test_calibration_times_out_with_rzq_open(bench):
    vvp, folder = bench
    text, code = simulate(vvp, ["+params=" + SYNTHETIC, "+case=rzq_open", "+rzq_ohm=1e9"], folder)
    assert code == 0, text
    assert "check safe_codes: pass" in text and "check zcal_status: pass" in text
    assert figure(text, "failures") == 0


def test_register_writes_out_of_range_are_refused(bench):
    vvp, folder = bench
    text, code = simulate(vvp, ["+params=" + SYNTHETIC, "+case=registers"], folder)
    assert code == 0, text
    assert text.count("check refused: pass") == 6
    assert figure(text, "failures") == 0


def test_missing_parameter_file_fails(bench, tmp_path):
    vvp, folder = bench
    text, code = simulate(vvp, ["+params=" + str(tmp_path / "absent.params"), "+case=rzq_open"], folder)
    assert code != 0 or "FATAL" in text
    assert not re.search(r"^failures = 0", text, re.M)


def test_garbled_parameter_file_fails(bench, tmp_path):
    vvp, folder = bench
    garbled = tmp_path / "garbled.params"
    lines = open(SYNTHETIC).read().splitlines()
    lines[10] = "r_unit_pu twelve 3000"
    garbled.write_text("\n".join(lines) + "\n")
    text, code = simulate(vvp, ["+params=" + str(garbled), "+case=rzq_open"], folder)
    assert code != 0 or "FATAL" in text
    assert not re.search(r"^failures = 0", text, re.M)


def test_logic_script_needs_the_netlist(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "tb", "logic.py")], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0 and "SIGNOFF_NETLIST" in result.stdout + result.stderr
    environment["SIGNOFF_NETLIST"] = str(tmp_path / "absent.spice")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "tb", "logic.py")], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0 and "missing" in result.stdout + result.stderr


def params_table(path, key):
    table = {}
    for line in open(path):
        fields = line.split()
        if len(fields) == 3 and fields[0] == key:
            table[int(fields[1])] = float(fields[2])
    return table


def test_slicer_levels_follow_the_codes(bench):
    # Each step moves one code, so each level must move by exactly that code's step in the table
    vvp, folder = bench
    text, code = simulate(vvp, ["+params=" + SYNTHETIC, "+case=levels"], folder)
    assert code == 0, text
    rows = re.findall(r"^logic_bench: levels vsel (\d+) trims (\d+) (\d+) r (-?[\d.]+) f (-?[\d.]+) mV$", text, re.M)
    assert [row[:3] for row in rows] == [("10", "16", "16"), ("10", "20", "16"), ("11", "20", "12")], text[-2000:]
    vref = params_table(SYNTHETIC, "vref_v")
    trim = params_table(SYNTHETIC, "trim_v")
    r = [float(row[3]) * 1e-3 for row in rows]
    f = [float(row[4]) * 1e-3 for row in rows]
    print("levels r %s f %s" % (r, f))
    assert r[1] - r[0] == pytest.approx(trim[20] - trim[16], abs=1e-8)
    assert f[1] - f[0] == pytest.approx(0.0, abs=1e-8)
    assert r[2] - r[1] == pytest.approx(vref[11] - vref[10], abs=1e-8)
    assert f[2] - f[1] == pytest.approx(vref[11] - vref[10] + trim[12] - trim[16], abs=1e-8)


CENTRE_TOP = """
module centre_top;
    lane_train #(.NDQ(1)) dut ();
    initial begin
        $display("step %0d", dut.centre_step(1'b1, 3'd3, 3'd1));
        $display("step %0d", dut.centre_step(1'b1, 3'd1, 3'd3));
        $display("step %0d", dut.centre_step(1'b1, 3'd2, 3'd2));
        $display("step %0d", dut.centre_step(1'b0, 3'd3, 3'd2));
        $display("step %0d", dut.centre_step(1'b0, 3'd2, 3'd3));
        $display("step %0d", dut.centre_step(1'b0, 3'd2, 3'd2));
        $display("step %0d", dut.centre_step(1'b1, 3'd7, 3'd0));
        $display("step %0d", dut.centre_step(1'b1, 3'd0, 3'd7));
    end
endmodule
"""


def test_centre_step_from_the_fine_margins(tmp_path):
    # Odd windows: half the margin difference. Even windows: the tap is half a tap (5.5 trim
    # steps) off the middle, above it when the upper margin is the larger.
    top = tmp_path / "centre_top.sv"
    top.write_text(CENTRE_TOP)
    vvp = build(tmp_path, "centre_top", ["rtl/lane_train.sv", str(top)])
    text, code = simulate(vvp, [], str(tmp_path))
    assert code == 0, text
    steps = [int(value) for value in re.findall(r"^step (-?\d+)$", text, re.M)]
    assert steps == [1, -1, 0, -2, 2, 3, 4, -3], text
