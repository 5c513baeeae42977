#!/usr/bin/env python3
# Logic bench and reset test
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
IVERILOG = "iverilog"
WORKERS = 2

# Bench cases: name, case plusarg, parameter file, further plusargs
BENCH_CASES = [
    ("registers", "registers", "model_synthetic.params", []),
    ("rzq_open", "rzq_open", "model_synthetic.params", ["+rzq_ohm=1e9"]),
    ("rzq_short", "rzq_short", "model_synthetic.params", ["+rzq_ohm=0.1"]),
    ("narrow_fine", "zcal", "model_narrow.params", []),
    ("slow_replica", "slow_replica", "model_synthetic.params", ["+zq_settle_s=2e-6"]),
    ("loopback_synthetic", "loopback", "model_synthetic.params", []),
    ("loopback", "loopback", "model_tt.params", []),
    ("dram_1v89", "dram", "model_ff_cold.params", ["+far_end=dram"]),
    ("small_eye", "small_eye", "model_ss_cold.params", ["+rdrv_ohm=45", "+rodt_ohm=55"]),
    ("ss_hot_loopback", "codes", "model_ss_hot.params", []),
    ("ss_hot_dram", "codes", "model_ss_hot.params", ["+far_end=dram"]),
]

FIGURE = re.compile(r"^(\w+) = (-?\d+)\s*$")


def say(text):
    print("logic: %s" % text, flush=True)


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = int(match.group(2))
    return found


def troubles(text, code):
    # A crash, a fatal or error line, or a non-zero exit fails the run
    lines = [line for line in text.splitlines() if re.match(r"^\s*(FATAL|ERROR)", line)
             or "$fatal" in line or line.startswith("VVP error")]
    if code != 0:
        lines.append("exit status %d" % code)
    return lines


def compile_design(out, top, sources, log):
    command = [IVERILOG, "-g2012", "-o", out, "-s", top] + sources
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    with open(log, "w") as f:
        f.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if "error" in line.lower() and "sorry: constant selects" not in line]
    if result.returncode != 0 or errors or not os.path.isfile(out):
        say("compiling %s failed, see %s" % (top, log))
        for line in errors[:10]:
            say("  " + line)
        return False
    return True


def simulate(vvp, arguments, log, cwd):
    result = subprocess.run(["vvp", "-n", vvp] + arguments, capture_output=True, text=True, cwd=cwd)
    text = result.stdout + result.stderr
    with open(log, "w") as f:
        f.write(text)
    return text, result.returncode


def sources():
    listed = []
    for folder in ("rtl", "model"):
        path = os.path.join(ROOT, folder)
        if not os.path.isdir(path):
            return None
        listed += sorted(os.path.join(folder, name) for name in os.listdir(path) if name.endswith(".sv"))
    return listed


def main():
    # The netlist names the circuit these figures belong to
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        sys.exit("logic: SIGNOFF_NETLIST is not set (benches/simenv.py or signoff sets it)")
    if not os.path.isfile(netlist) or os.path.getsize(netlist) == 0:
        sys.exit("logic: SIGNOFF_NETLIST %s is missing or empty" % netlist)
    with open(netlist) as f:
        cells = len(re.findall(r"^\.subckt\s", f.read(), re.M | re.I))
    say("netlist %s holds %d subcircuits" % (netlist, cells))

    run_dir = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "runs", "logic", "bench"))
    run_dir = os.path.join(run_dir, "logic")
    os.makedirs(run_dir, exist_ok=True)
    listed = sources()
    if not listed:
        sys.exit("logic: rtl/ or model/ is missing")
    rtl = [name for name in listed if name.startswith("rtl")]
    broken = False

    # Reset test
    say("reset test")
    unknown = None
    reset_vvp = os.path.join(run_dir, "reset.vvp")
    if compile_design(reset_vvp, "reset_test", rtl + ["tb/reset_test.sv"], os.path.join(run_dir, "reset_compile.log")):
        text, code = simulate(reset_vvp, [], os.path.join(run_dir, "reset.log"), run_dir)
        for line in troubles(text, code):
            say("reset test: " + line)
            broken = True
        unknown = figures(text).get("unknown_outputs")
        if unknown is None:
            say("reset test printed no unknown_outputs line")
            broken = True
    else:
        broken = True

    # Bench cases, two simulations at a time
    bench_vvp = os.path.join(run_dir, "bench.vvp")
    failures = 0
    if not compile_design(bench_vvp, "logic_bench", listed + ["tb/train.sv", "tb/logic_bench.sv"],
                          os.path.join(run_dir, "bench_compile.log")):
        sys.exit("logic: the logic bench does not compile")

    def run_case(case):
        name, scenario, params, extra = case
        path = os.path.join(CASES, params)
        if not os.path.isfile(path):
            return name, None, ["parameter file tests/cases/%s is missing" % params], []
        log = os.path.join(run_dir, "%s.log" % name)
        say("case %s started (%s)" % (name, " ".join(["+case=" + scenario, params] + extra)))
        text, code = simulate(bench_vvp, ["+params=" + path, "+case=" + scenario] + extra, log, run_dir)
        shown = ("check ", "logic_bench: vsel", "logic_bench: dram", "logic_bench: small_eye",
                 "logic_bench: zcal codes", "logic_bench: slow_zcal codes", "logic_bench: slow_replica")
        lines = [line for line in text.splitlines() if line.startswith(shown)]
        return name, figures(text), troubles(text, code), lines

    # Report each case as it finishes
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for job in as_completed([pool.submit(run_case, case) for case in BENCH_CASES]):
            name, found, problems, lines = job.result()
            for line in lines:
                say("%s: %s" % (name, line))
            for line in problems:
                say("%s: %s" % (name, line))
                broken = broken or not line.startswith("parameter file")
            if problems or found is None or "failures" not in found or "checks" not in found:
                say("case %s did not finish cleanly, counted as one failure" % name)
                failures += 1 + (found or {}).get("failures", 0)
                continue
            say("case %s: %d checks, %d failed" % (name, found["checks"], found["failures"]))
            failures += found["failures"]

    print("failures = %d" % failures)
    if unknown is not None:
        print("unknown_outputs = %d" % unknown)
    if broken:
        sys.exit(1)


if __name__ == "__main__":
    main()
