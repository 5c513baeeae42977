#!/usr/bin/env python3
# Slicer offset, trim and clock-to-q bench
import os
import subprocess
import sys

import numpy as np
import benchenv

RAW_SPAN = 0.064
RAW_STEPS = 8
TRIM_STEPS = 6
FINE_SPAN = 0.016
FINE_STEPS = 7
OVERDRIVE = 0.010
VSEL = 20
SETTLE_START = 0.1
SETTLE_WINDOW = 8.0


def progress(text):
    print("slicer: " + text, file=sys.stderr, flush=True)


def fail(text):
    benchenv.fail("slicer", text)


def environment():
    env = benchenv.environment("slicer", ("slicer", "rxref"))
    return env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"]


def supply(header):
    for line in open(header):
        if line.lower().startswith(".param vdd="):
            return float(line.split("=", 1)[1])
    fail("no vdd in " + header)


def code_sources(prefix, node, code, vdd):
    lines = []
    for bit in range(5):
        level = vdd if (code >> bit) & 1 else 0
        lines.append("v%s%d %s%ds 0 %g" % (prefix, bit, node, bit, level))
        lines.append("r%s%d %s%ds %s%d 1k" % (prefix, bit, node, bit, node, bit))
    return lines


def input_search(centre_r, centre_f, span, steps, sample):
    """Control lines that bisect each slicer's input threshold within centre +- span."""
    lines = ["let lor = %s - %g" % (centre_r, span), "let hir = %s + %g" % (centre_r, span),
             "let lof = %s - %g" % (centre_f, span), "let hif = %s + %g" % (centre_f, span),
             "let n = 0", "while n < %d" % steps,
             "  let midr = (lor + hir) / 2", "  let midf = (lof + hif) / 2",
             "  alter vinr dc = $&midr", "  alter vinf dc = $&midf", sample]
    for side in ("r", "f"):
        lines += ["  if q%se > 0" % side, "    let hi%s = mid%s" % (side, side), "  else",
                  "    let lo%s = mid%s" % (side, side), "  end"]
    return "\n".join(lines + ["  let n = n + 1", "end"])


def deck(header, netlist, vdd, wave):
    lines = ["* slicer bench", ".include " + header, ".include " + netlist, ""]

    # feed rxref and the slicers from separate sources
    lines += ["vdd vdd 0 {vdd}", "vdda vdda 0 {vdd}", ""]
    lines += code_sources("sel", "vsel", VSEL, vdd)
    lines += code_sources("ta", "trim0", 16, vdd)
    lines += code_sources("tb", "trim1", 16, vdd)
    lines += ["xref vsel0 vsel1 vsel2 vsel3 vsel4 trim00 trim01 trim02 trim03 trim04 "
              "trim10 trim11 trim12 trim13 trim14 vref vr0 vr1 vdd 0 rxref", ""]

    # drive each slicer's input through the terminated pad's 25 ohm
    lines += ["vinr inr0 0 dc 0.45", "vodr inrs inr0 pulse(0 0 0.7n 50p 50p 950p 2n)", "rinr inrs inr 25",
              "vinf inf0 0 dc 0.45", "vodf infs inf0 pulse(0 0 1.2n 50p 50p 950p 2n)", "rinf infs inf 25", ""]

    # drive cal and the clocks, 50 ps edges behind 50 ohm
    # Both clocks start low, so each slicer leaves the operating point in reset.
    lines += ["vcal cals 0 0", "rcal cals cal 1k",
              "vckr ckrs 0 pulse(0 {vdd} 0.2n 50p 50p 450p 1n)", "rckr ckrs ckr 50",
              "vckf ckfs 0 pulse(0 {vdd} 0.7n 50p 50p 450p 1n)", "rckf ckfs ckf 50", ""]

    # load each slicer with a demux input and its wire
    lines += ["xr inr vr0 vref cal ckr qr vdda 0 slicer", "xf inf vr1 vref cal ckf qf vdda 0 slicer",
              "cqr qr 0 8f", "cqf qf 0 8f", ""]

    control = r"""
.control
set num_threads=1
option klu
set vdd = {vdd}
setplot const

* read the references at trim 16
op
set tp = $curplot
setplot const
let vr0dc = {{$tp}}.vr0
let vr1dc = {{$tp}}.vr1
let vrefdc = {{$tp}}.vref
destroy $tp
echo "RESULT vref $&vrefdc"
echo "RESULT vr0 $&vr0dc"
echo "RESULT vr1 $&vr1dc"

* bisect the raw offset on each input
{raw_search}
let rawr = (lor + hir) / 2 - vr0dc
let rawf = (lof + hif) / 2 - vr1dc
echo "RESULT raw_r $&rawr"
echo "RESULT raw_f $&rawf"

* search the trim with the input tied to vref
alter vcal dc = $vdd
let lor = -1
let hir = 32
let lof = -1
let hif = 32
let n = 0
* The interval (lo, hi) is open: q is high at lo and low at hi. Some paths close
* it a step early; a closed side then holds a valid code and keeps its bounds,
* so no code is probed twice and no code outside 0 to 31 is probed.
while n < {trim_steps}
  let wr = hir - lor
  let wf = hif - lof
  let cr = floor((lor + hir) / 2)
  let cf = floor((lof + hif) / 2)
  if wr < 2
    let cr = hir - floor(hir / 32)
  end
  if wf < 2
    let cf = hif - floor(hif / 32)
  end
{set_codes}
{sample}
  if wr > 1
    if qre > 0
      let lor = cr
    else
      let hir = cr
    end
  end
  if wf > 1
    if qfe > 0
      let lof = cf
    else
      let hif = cf
    end
  end
  let n = n + 1
end
* keep the lowest code at which q falls
echo "RESULT trim_r $&hir"
echo "RESULT trim_f $&hif"

* bisect the residual offset at the found codes
let cr = hir
let cf = hif
if cr > 31
  let cr = 31
end
if cf > 31
  let cf = 31
end
{set_codes}
alter vcal dc = 0
op
set tp = $curplot
setplot const
let vrefdc = {{$tp}}.vref
let vr0t = {{$tp}}.vr0
let vr1t = {{$tp}}.vr1
destroy $tp
echo "RESULT vr0_trim $&vr0t"
echo "RESULT vr1_trim $&vr1t"
{fine_search}
let thr = (lor + hir) / 2
let thf = (lof + hif) / 2
let resr = thr - vrefdc
let resf = thf - vrefdc
echo "RESULT res_r $&resr"
echo "RESULT res_f $&resf"

* toggle the overdrive around each threshold
alter vinr dc = $&thr
alter vinf dc = $&thf
alter @vodr[pulse] = [ -{od} {od} 0.7n 50p 50p 950p 2n ]
alter @vodf[pulse] = [ -{od} {od} 1.2n 50p 50p 950p 2n ]
set numdgt=16
tran 5p 4.6n
wrdata {wave} v(ckr) v(ckf) v(qr) v(qf)
echo "RESULT done 1"
.endc
.end
"""
    # Each sample reads the latch outputs late in evaluation, so a slow decision near
    # the threshold is still counted instead of the q left over from the operating point.
    sample = "\n".join(["  tran 10p 1.2n",
                         "  meas tran rb find v(xr.outb) at=0.68n",
                         "  meas tran ra find v(xr.outa) at=0.68n",
                         "  meas tran fb find v(xf.outb) at=1.18n",
                         "  meas tran fa find v(xf.outa) at=1.18n",
                         "  set tp = $curplot", "  setplot const",
                         "  let qre = {$tp}.rb - {$tp}.ra", "  let qfe = {$tp}.fb - {$tp}.fa", "  destroy $tp"])
    set_codes = []
    for bit in range(5):
        set_codes.append("  let b = floor(cr / %d) - 2 * floor(cr / %d)" % (1 << bit, 2 << bit))
        set_codes.append("  let lvl = b * $vdd")
        set_codes.append("  alter vta%d dc = $&lvl" % bit)
        set_codes.append("  let b = floor(cf / %d) - 2 * floor(cf / %d)" % (1 << bit, 2 << bit))
        set_codes.append("  let lvl = b * $vdd")
        set_codes.append("  alter vtb%d dc = $&lvl" % bit)
    lines.append(control.format(vdd=vdd, trim_steps=TRIM_STEPS, od=OVERDRIVE, wave=wave, sample=sample,
                                raw_search=input_search("vr0dc", "vr1dc", RAW_SPAN, RAW_STEPS, sample),
                                fine_search=input_search("vrefdc", "vrefdc", FINE_SPAN, FINE_STEPS, sample),
                                set_codes="\n".join(set_codes)))
    return "\n".join(lines) + "\n"


def crossing(time, value, level, start, stop, rising):
    window = (time >= start) & (time <= stop)
    t, v = time[window], value[window] - level
    for i in range(len(v) - 1):
        if (v[i] < 0 <= v[i + 1]) if rising else (v[i] > 0 >= v[i + 1]):
            return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    return None


def clock_to_q(wave, vdd):
    data = np.loadtxt(wave)
    time = data[:, 0]
    ckr, ckf, qr, qf = data[:, 1], data[:, 3], data[:, 5], data[:, 7]
    delays = []
    for clock, q, first in ((ckr, qr, 1.2e-9), (ckf, qf, 1.7e-9)):
        for cycle in range(3):
            edge = first + cycle * 1e-9
            tc = crossing(time, clock, vdd / 2, edge - 0.1e-9, edge + 0.2e-9, True)
            tq = crossing(time, q, vdd / 2, edge, edge + 0.9e-9, cycle % 2 == 0)
            if tc is None or tq is None:
                fail("q did not toggle after the clock edge at %.2f ns" % (edge * 1e9))
            delays.append(tq - tc)
    return max(delays)


def rxref_decks(header, netlist, vdd, wave):
    common = ["* rxref bench", ".include " + header, ".include " + netlist, "", "vdd vdd 0 {vdd}"]
    ports = ("xref vsel0 vsel1 vsel2 vsel3 vsel4 trim00 trim01 trim02 trim03 trim04 "
             "trim10 trim11 trim12 trim13 trim14 vref vr0 vr1 vdd 0 rxref")

    # step every code at its operating point
    dc = common + code_sources("sel", "vsel", 0, vdd) + code_sources("ta", "trim0", 16, vdd)
    dc += code_sources("tb", "trim1", 16, vdd) + [ports, ".control", "set num_threads=1", "option klu"]
    for group, prefix, fixed in (("VSEL", "sel", None), ("TRIM", "ta", VSEL)):
        if fixed is not None:
            dc += ["alter vsel%d dc = %g" % (bit, vdd if (fixed >> bit) & 1 else 0) for bit in range(5)]
        for code in range(32):
            dc += ["alter v%s%d dc = %g" % (prefix, bit, vdd if (code >> bit) & 1 else 0) for bit in range(5)]
            dc += ["op", 'echo "%s %d $&v(vref) $&v(vr0) $&i(vdd)"' % (group, code), "destroy all"]
    dc += [".endc", ".end"]

    # step vsel and then trim0 across their whole range
    settle = common + code_sources("tb", "trim1", 16, vdd)
    for bit in range(5):
        settle.append("vsel%d vsel%ds 0 pwl(0 0 %gu 0 %gu %g)" % (bit, bit, SETTLE_START, SETTLE_START + 0.001, vdd))
        settle.append("rsel%d vsel%ds vsel%d 1k" % (bit, bit, bit))
        start = SETTLE_START + SETTLE_WINDOW
        settle.append("vta%d trim0%ds 0 pwl(0 0 %gu 0 %gu %g)" % (bit, bit, start, start + 0.001, vdd))
        settle.append("rta%d trim0%ds trim0%d 1k" % (bit, bit, bit))
    stop = SETTLE_START + 2 * SETTLE_WINDOW
    settle += [ports, ".control", "set num_threads=1", "option klu", "set numdgt=16", "tran 2n %gu" % stop,
               "wrdata %s v(vref) v(vr0)" % wave, 'echo "RESULT done 1"', ".endc", ".end"]
    return "\n".join(dc) + "\n", "\n".join(settle) + "\n"


def ngspice(path, folder):
    # Run inside the run folder, where the models leave their own check file.
    run = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder)
    log = run.stdout + run.stderr
    with open(path[:-3] + ".log", "w") as f:
        f.write(log)
    if run.returncode != 0:
        fail("ngspice exited with %d on %s" % (run.returncode, path))
    for bad in ("error", "singular", "timestep too small"):
        if bad in log.lower():
            fail("ngspice reported '%s' on %s" % (bad, path))
    return log


def settling(time, value, start, stop, band):
    window = (time >= start) & (time <= stop)
    t, v = time[window], value[window]
    outside = np.where(np.abs(v - v[-1]) > band)[0]
    return (t[outside[-1]] - start) if len(outside) else 0.0


def rxref_main(header, netlist, folder, vdd):
    wave = os.path.join(folder, "rxref_settle.txt")
    dc, settle = rxref_decks(header, netlist, vdd, wave)
    paths = [os.path.join(folder, name) for name in ("rxref_dc.sp", "rxref_settle.sp")]
    for path, text in zip(paths, (dc, settle)):
        with open(path, "w") as f:
            f.write(text)

    progress("stepping vsel and trim0 at the operating point")
    rows = {"VSEL": {}, "TRIM": {}}
    for line in ngspice(paths[0], folder).splitlines():
        parts = line.split()
        if len(parts) == 5 and parts[0] in rows:
            rows[parts[0]][int(parts[1])] = [float(x) for x in parts[2:]]
    if any(len(rows[group]) != 32 for group in rows):
        fail("code sweep incomplete")
    for code in range(32):
        vref, vr0, current = rows["VSEL"][code]
        print("vsel_%d_vref_v = %.5f" % (code, vref))
    for code in range(32):
        vref, vr0, current = rows["TRIM"][code]
        print("trim_%d_offset_mv = %.3f" % (code, (vr0 - vref) * 1e3))
    error = max(abs(rows["VSEL"][k][0] - vdd * (k + 12) / 128) for k in range(32))
    levels = np.array([rows["TRIM"][k][1] for k in range(32)])
    steps = np.diff(levels) * 1e3
    centre = rows["TRIM"][16]
    current = max(-rows["VSEL"][k][2] for k in range(32))

    progress("stepping vsel 0 to 31, then trim0 0 to 31")
    log = ngspice(paths[1], folder)
    if "RESULT done 1" not in log:
        fail("settling run did not finish")
    data = np.loadtxt(wave)
    time, vref, vr0 = data[:, 0], data[:, 1], data[:, 3]
    band = np.mean(steps) / 2e3
    first = SETTLE_START * 1e-6
    second = first + SETTLE_WINDOW * 1e-6
    vsel_settle = settling(time, vref, first, second, band)
    trim_settle = settling(time, vr0, second, second + SETTLE_WINDOW * 1e-6, band)
    disturb_settle = settling(time, vref, second, second + SETTLE_WINDOW * 1e-6, band)

    print("rxref_vref_error_mv = %.3f" % (error * 1e3))
    print("rxref_current_ua = %.2f" % (current * 1e6))
    print("trim_step_mv = %.4f" % np.mean(steps))
    print("trim_step_min_mv = %.4f" % np.min(steps))
    print("trim_step_max_mv = %.4f" % np.max(steps))
    print("trim_low_mv = %.3f" % ((levels[0] - centre[0]) * 1e3))
    print("trim_high_mv = %.3f" % ((levels[31] - centre[0]) * 1e3))
    print("trim_centre_error_mv = %.4f" % ((centre[1] - centre[0]) * 1e3))
    print("settle_vsel_us = %.3f" % (vsel_settle * 1e6))
    print("settle_trim_us = %.3f" % (trim_settle * 1e6))
    print("settle_vref_after_trim_us = %.3f" % (disturb_settle * 1e6))


def main():
    header, netlist, folder = environment()
    vdd = supply(header)
    os.makedirs(folder, exist_ok=True)
    if "--rxref" in sys.argv[1:]:
        rxref_main(header, netlist, folder, vdd)
        return
    path = os.path.join(folder, "slicer_bench.sp")
    wave = os.path.join(folder, "slicer_clkq.txt")
    with open(path, "w") as f:
        f.write(deck(header, netlist, vdd, wave))

    progress("running %s (raw offset, trim search, residual, clock to q)" % path)
    log = ngspice(path, folder)

    result = {}
    for line in log.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[0] == "RESULT":
            result[parts[1]] = float(parts[2])
    needed = ("vref", "vr0", "vr1", "raw_r", "raw_f", "trim_r", "trim_f", "vr0_trim", "vr1_trim",
              "res_r", "res_f", "done")
    missing = [key for key in needed if key not in result]
    if missing:
        fail("measures did not run: " + ", ".join(missing))
    for key in ("trim_r", "trim_f"):
        if not 0 < result[key] < 32:
            fail("%s found no flip inside codes 0 to 31" % key)
    for key in ("res_r", "res_f"):
        if abs(result[key]) > FINE_SPAN * (1 - 0.5 ** FINE_STEPS):
            fail("%s hit the end of its search range" % key)
    for key in ("raw_r", "raw_f"):
        if abs(result[key]) > RAW_SPAN * (1 - 0.5 ** RAW_STEPS):
            fail("%s hit the end of its search range" % key)
    progress("measuring clock to q")
    delay = clock_to_q(wave, vdd)

    print("vref_v = %.5f" % result["vref"])
    print("offset_raw_r_mv = %.2f" % (result["raw_r"] * 1e3))
    print("offset_raw_f_mv = %.2f" % (result["raw_f"] * 1e3))
    print("offset_raw_mv = %.2f" % (max(abs(result["raw_r"]), abs(result["raw_f"])) * 1e3))
    print("trim_r = %d" % result["trim_r"])
    print("trim_f = %d" % result["trim_f"])
    print("offset_r_mv = %.2f" % (result["res_r"] * 1e3))
    print("offset_f_mv = %.2f" % (result["res_f"] * 1e3))
    print("offset_mv = %.2f" % (max(abs(result["res_r"]), abs(result["res_f"])) * 1e3))
    print("clk_q_ps = %.1f" % (delay * 1e12))


if __name__ == "__main__":
    main()
