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


def test_reset_test_sees_a_flop_without_reset(tmp_path):
    # Drop the reset value of rrst in a copy, which leaves it unknown until the first clock
    copy = tmp_path / "tree"
    shutil.copytree(os.path.join(ROOT, "rtl"), copy / "rtl")
    shutil.copytree(os.path.join(ROOT, "tb"), copy / "tb")
    path = copy / "rtl" / "jdq_ctrl.sv"
    text = path.read_text()
    assert "            rrst <= 1'b1;\n" in text
    path.write_text(text.replace("            rrst <= 1'b1;\n", ""))
    vvp = build(tmp_path, "reset_test", RTL + ["tb/reset_test.sv"], root=str(copy))
    text, code = simulate(vvp, [], str(tmp_path))
    assert code == 0 and figure(text, "unknown_outputs") >= 1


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
