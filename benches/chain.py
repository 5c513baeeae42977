#!/usr/bin/env python3
# Block runs, model and training chain
import argparse
import glob
import importlib
import math
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import benchenv  # noqa: E402
import blockrun_rx as rx  # noqa: E402
import blockrun_strobe as strobe  # noqa: E402
import blockrun_tx as tx  # noqa: E402
from blockrun_deck import BlockRunError, cpu_children, peak_children, progress, run_decks  # noqa: E402

PARTS = ("zq", "tx", "strobe", "rx")
CELLS = ("txclk", "ser8", "txctl", "txout", "zqdac", "zqrep", "pad", "rxref", "slicer", "demux", "dqsamp", "dqsdly")
RZQ_OHM = 600.0
KEYS = {
    "zq": ("corner_vdd", "corner_temp", "r_unit_pu", "r_unit_pd", "r_zq_pu", "r_zq_pd", "zq_offset_v",
           "zq_settle_s", "rzq_ohm"),
    "tx": ("pulse_dt", "pulse_main", "pulse_r_ohm", "xtalk_a", "xtalk_b", "pulse_dram", "dram_vddq", "rx_delay_s"),
    "strobe": ("strobe_launch_s", "dly_s", "dly_pass", "ckf_skew_s", "strobe_min_pulse_s", "rj_rms_s",
               "strobe_edges"),
    "rx": ("vref_v", "trim_v", "slicer_offset_v", "slicer_sigma_v", "slicer_noise_v", "slicer_aperture_s",
           "sample_offset_s"),
}
STROBE_TIMING = ("strobe_launch_s", "dly_s", "dly_pass", "ckf_skew_s")
CODES = ("zcu", "zpu", "zcd", "zpd", "tap", "vsel", "trim0", "trim1", "dly")
CODE_WIDTHS = {"zcu": 4, "zpu": 6, "zcd": 5, "zpd": 6, "tap": 4, "vsel": 5, "trim0": 5, "trim1": 5, "dly": 6,
               "zq_zcu": 4, "zq_zpu": 6, "zq_zcd": 5, "zq_zpd": 6}
TABLE_SIZES = {"r_unit_pu": 1024, "r_unit_pd": 2048, "r_zq_pu": 1024, "r_zq_pd": 2048}
MODEL_FIGURES = ("eye_height_mv", "eye_width_ui", "margin_ui", "rj_rms_ps", "noise_rms_mv", "sample_offset_ui")
UI = 500e-12
PROBE_ROUNDS = 3
PROBE_CODES = 6
EVERY_CODE_DECK = 4
ASSUMPTIONS = (
    "slicer_sigma_v, slicer_noise_v and rj_rms_s are assumptions, not measured: the transient runs",
    "are noiseless and a mismatch sample needs a run of its own. 7.9 mV is the slicer input pair's",
    "offset sigma, 1 mV rms the receiver noise line and 2 ps rms the strobe path's random jitter.",
)


class ChainError(Exception):
    pass


# Parameter file

def write_params(path, values, header):
    """Write key index value lines, scalars at index 0, after '#' header lines."""
    lines = ["# " + line if line else "#" for line in header]
    for key, value in values.items():
        if not re.fullmatch(r"[a-z][a-z0-9_]*", key):
            raise ChainError("parameter key %r is not a word" % (key,))
        items = value if isinstance(value, (list, tuple)) else [value]
        if not items:
            raise ChainError("parameter %s has no value" % key)
        for index, item in enumerate(items):
            if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
                raise ChainError("parameter %s index %d is not a finite number (%r)" % (key, index, item))
            lines.append("%s %d %.9g" % (key, index, item))
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return path


def read_params(path):
    """Read a parameter file into key -> list of values, refusing anything out of shape."""
    if not os.path.isfile(path):
        raise ChainError("parameter file %s is missing" % path)
    entries = {}
    with open(path) as f:
        for number, line in enumerate(f, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if len(words) != 3 or not re.fullmatch(r"[a-z][a-z0-9_]*", words[0]) or not words[1].isdigit():
                raise ChainError("%s line %d cannot be read as key index value" % (path, number))
            try:
                value = float(words[2])
            except ValueError:
                raise ChainError("%s line %d has a value that is not a number" % (path, number)) from None
            if not math.isfinite(value):
                raise ChainError("%s line %d has a value that is not finite" % (path, number))
            slots = entries.setdefault(words[0], {})
            index = int(words[1])
            if index in slots:
                raise ChainError("%s line %d repeats %s index %d" % (path, number, words[0], index))
            slots[index] = value
    values = {}
    for key, slots in entries.items():
        if sorted(slots) != list(range(len(slots))):
            raise ChainError("%s: %s does not hold every index from 0 to %d" % (path, key, max(slots)))
        values[key] = [slots[index] for index in range(len(slots))]
    return values


# Block runs

def block_runs(env, run_dir, parts=None, jobs=2, stand_in=None):
    """Simulate the blocks at the environment's corner and write $SIGNOFF_DIR/model/params.txt."""
    parts = tuple(PARTS if parts is None else parts)
    unknown = [part for part in parts if part not in PARTS]
    if unknown or not parts:
        raise ChainError("block_runs parts must come from %s (got %s)" % (", ".join(PARTS), parts))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not env.get(name):
            raise ChainError("%s is not in the environment" % name)
    env = dict(env)
    env.setdefault("vdd", float(env.get("SIGNOFF_VDD", "nan")))
    env.setdefault("SIGNOFF_TEMP", os.environ.get("SIGNOFF_TEMP", "nan"))
    if not math.isfinite(env["vdd"]):
        raise ChainError("the supply of the corner is unknown")
    vdd = env["vdd"]
    folder = os.path.join(os.path.abspath(run_dir), "blocks")
    os.makedirs(folder, exist_ok=True)
    started = cpu_children()
    started_wall = time.monotonic()
    values = {}

    # Impedance tables, which set the codes of every later run
    progress("impedance tables of the txout unit")
    tx.dac_deck(env).write(os.path.join(folder, "dac.sp"))
    tx.sweep_deck(env, folder).write(os.path.join(folder, "sweep.sp"))
    logs = run_decks([("dac", os.path.join(folder, "dac.sp")), ("sweep", os.path.join(folder, "sweep.sp"))], jobs)
    table = tx.impedance_table(folder, tx.dac_levels(logs["dac"][0], vdd), vdd)
    check_tables(table)
    codes = tx.nearest_codes(table)
    progress("codes nearest 50 ohm at VDD/2: zcu %d zpu %d (%.2f ohm), zcd %d zpd %d (%.2f ohm)"
             % (codes["zcu"], codes["zpu"], codes["pu_ohm"], codes["zcd"], codes["zpd"], codes["pd_ohm"]))
    values.update(corner_vdd=vdd, corner_temp=float(env.get("SIGNOFF_TEMP", "nan")),
                  rzq_ohm=RZQ_OHM, **{name: table[name] for name, _, _ in tx.TABLES})
    if "zq" in parts:
        values["zq_offset_v"] = comparator_offset(env, os.path.join(folder, "zq"))
        progress("zqrep comparator offset %.2f mV" % (values["zq_offset_v"] * 1e3))
        values["zq_settle_s"] = settle_time(env, os.path.join(folder, "zq"))
        progress("replica control lines settle with %.1f ns" % (values["zq_settle_s"] * 1e9))

    # Transistor decks, longest first
    decks = []
    if "strobe" in parts:
        launch, launch_probes = strobe.launch_deck(env, folder, codes)
        launch.write(os.path.join(folder, "launch.sp"))
        strobe.dly_deck(env, folder, "pulses").write(os.path.join(folder, "pulses.sp"))
        decks.append(("launch", os.path.join(folder, "launch.sp")))
    if "tx" in parts or "strobe" in parts:
        main, main_probes, t_bit, _ = tx.pulse_deck(env, folder, codes, "main")
        main.write(os.path.join(folder, "main.sp"))
        decks.append(("main", os.path.join(folder, "main.sp")))
    if "tx" in parts:
        xtalk, xtalk_probes, _, aggressors = tx.pulse_deck(env, folder, codes, "xtalk")
        xtalk.write(os.path.join(folder, "xtalk.sp"))
        dram, dram_probes = tx.dram_deck(env, folder, codes)
        dram.write(os.path.join(folder, "dram.sp"))
        decks += [("xtalk", os.path.join(folder, "xtalk.sp")), ("dram", os.path.join(folder, "dram.sp"))]
    if "strobe" in parts:
        decks.append(("pulses", os.path.join(folder, "pulses.sp")))
    if "rx" in parts:
        with open(os.path.join(folder, "rxref.sp"), "w") as f:
            f.write(rx.rxref_deck(env))
        rx.slicer_deck(env).write(os.path.join(folder, "slicer.sp"))
        decks += [("rxref", os.path.join(folder, "rxref.sp")), ("slicer", os.path.join(folder, "slicer.sp"))]
    logs.update(run_decks(decks, jobs))

    # Far-end strobe of the transmit pair
    # A strobe still moving from one period to the next gets one longer run of a fixed count of
    # further periods, and the first period in it that repeats the one before is replayed (a strobe
    # whose launch edges still move in time gets the same run below). A slow
    # slip in the transmitters then fails its rows instead of stopping the chain. A strobe that
    # gives no period to replay skips the delay sweep, and its launch edges decide below.
    launch_name, launch_cycles, further, terms, unsettled = "launch", strobe.LAUNCH_CYCLES, 0, None, None
    if "strobe" in parts:
        try:
            try:
                terms, _, moved = strobe.far_end_strobe(folder)
            except strobe.StrobeMoving as error:
                progress("%s, so the transmit pair runs %d periods longer" % (error, strobe.SETTLE_PERIODS))
                launch_name, launch_cycles, launch_probes = longer_launch(env, folder, codes, jobs, logs)
                terms, further, moved = strobe.far_end_strobe(folder, launch_name, strobe.SETTLE_PERIODS)
            progress("the far-end strobe repeats within %.1f mV, further periods to settle: %d"
                     % (moved * 1e3, further))
        except strobe.NoStrobePeriod as error:
            unsettled = str(error)
            progress("%s, so the strobe delay sweep has no period to replay" % error)

    # Strobe delay sweep with the far-end strobe that the transmit pair gave
    if "strobe" in parts and terms is not None:
        half = len(strobe.DLY_CODES) // 2
        sweeps = []
        for name, subset in (("dly", strobe.DLY_CODES[:half]), ("dly_high", strobe.DLY_CODES[half:])):
            strobe.dly_deck(env, folder, "sweep", terms, subset).write(os.path.join(folder, name + ".sp"))
            sweeps.append((name, os.path.join(folder, name + ".sp")))
        logs.update(run_decks(sweeps, jobs))

    # Measure
    if "tx" in parts or "strobe" in parts:
        pulse = tx.main_figures(folder, main_probes, t_bit, vdd)
        t50 = strobe.step_t50(pulse["pulse_main"], tx.PULSE_DT)
        progress("data pulse peaks at %.1f mV, step 50%% point %.1f ps after the mux edge"
                 % (pulse["pulse_main"].max() * 1e3, t50 * 1e12))
    if "tx" in parts:
        values.update(pulse_dt=tx.PULSE_DT, pulse_main=list(pulse["pulse_main"]), pulse_r_ohm=codes["pu_ohm"],
                      rx_delay_s=pulse["rx_delay_s"], dram_vddq=tx.DRAM_VDDQ,
                      pulse_dram=list(tx.dram_figures(folder, dram_probes)))
        for key, response in tx.xtalk_figures(folder, xtalk_probes, aggressors, pulse["pulse_main"].max()).items():
            values[key] = list(response)
    lost = 0
    closed = None
    timing_moved = False
    if "strobe" in parts:
        values.update(launch_values(folder, launch_probes, vdd, t50, launch_name, launch_cycles,
                                    strobe.LAUNCH_FIRST + further))
        lost, counted = strobe_loss(values)

        # A strobe whose far end repeats in voltage but whose launch edges still move in time is still
        # settling too. It gets the same longer run, and its window of edges moves on by the further
        # periods, so an edge is lost only when the strobe still loses it there.
        if longer_launch_needed(lost, launch_name):
            timing_moved = True
            progress("the launch edges still move in time, so the transmit pair runs %d periods longer"
                     % strobe.SETTLE_PERIODS)
            launch_name, launch_cycles, launch_probes = longer_launch(env, folder, codes, jobs, logs)
            further = strobe.SETTLE_PERIODS
            values.update(launch_values(folder, launch_probes, vdd, t50, launch_name, launch_cycles,
                                        strobe.LAUNCH_FIRST + further))
            lost, counted = strobe_loss(values)
        if terms is not None:
            # A strobe that lost edges closes the model's eye, so its delay table may be left out
            try:
                dly = strobe_codes(env, folder, terms, vdd, jobs, logs)
            except BlockRunError as failure:
                if not lost:
                    raise
                progress("the strobe delay table is not measured on the strobe that lost edges: %s" % failure)
            else:
                values.update(dly["values"])
                closed = dly["header"]
        elif not lost:
            raise ChainError("%s, although every launch edge kept its place at the far end" % unsettled)
        values.update(strobe_min_pulse_s=strobe.min_pulse_figure(folder, vdd), rj_rms_s=rx.RJ_RMS_S)
    if "rx" in parts:
        vref, trim = rx.rxref_figures(logs["rxref"][0], vdd)
        values.update(vref_v=vref, trim_v=trim, slicer_sigma_v=rx.SLICER_SIGMA_V,
                      slicer_noise_v=rx.SLICER_NOISE_V)
        values.update(rx.slicer_figures(logs["slicer"][0]))
    for name, (_, cpu, peak) in sorted(logs.items()):
        progress("deck %s: %.1f CPU s, %.0f MB peak" % (name, cpu, peak))
    progress("block runs took %.1f CPU s of ngspice and %.1f s of wall time, largest run %.0f MB"
             % (cpu_children() - started, time.monotonic() - started_wall, peak_children()))

    # Fill the keys outside parts from the corner's committed file
    view = "schematic with txout extracted" if benchenv.txout_extracted(env["SIGNOFF_NETLIST"]) else "schematic"
    header = ["Block runs at corner %s (%.3g V, %s C), %s, written by benches/chain.py"
              % (env.get("SIGNOFF_CORNER", "?"), vdd, env.get("SIGNOFF_TEMP", "?"), view)] + list(ASSUMPTIONS)
    if timing_moved:
        header.append("The launch edges of the %d-cycle transmit-pair run lay more than %.0f ps apart, so the"
                      % (strobe.LAUNCH_CYCLES, strobe.LAUNCH_SPREAD * 1e12))
        header.append("strobe timing comes from a run of %d cycles, counted from edge %d."
                      % (launch_cycles, strobe.LAUNCH_FIRST + further))
    elif launch_cycles != strobe.LAUNCH_CYCLES:
        header.append("The far-end strobe moved more than %.0f mV a period in the %d-cycle transmit-pair run, so the"
                      % (strobe.REPLAY_TOLERANCE * 1e3, strobe.LAUNCH_CYCLES))
        header.append("strobe timing comes from a run of %d cycles (further periods to settle: %d)."
                      % (launch_cycles, further))
    if lost:
        header.append("The strobe lost %d of %d launch edges at the far end of the transmit-pair run, so the"
                      % (lost, counted))
        header.append("model closes its eye.")
        absent = [key for key in STROBE_TIMING if key not in values]
        if absent:
            header.append("Not measured on the strobe that lost edges: %s." % ", ".join(absent))
    if closed:
        header += closed
    simulated = [key for part in parts for key in KEYS[part]]
    missing = [key for part in PARTS if part not in parts for key in KEYS[part] if key not in values]
    if missing:
        corner = env.get("SIGNOFF_CORNER", "")
        if stand_in and not os.path.isfile(os.path.join(ROOT, "tests", "cases", "model_%s.params" % corner)):
            corner = stand_in
        source = committed_params(corner)
        stored = read_params(source)
        for key in missing:
            if key not in stored:
                raise ChainError("%s has no %s" % (source, key))
            values[key] = stored[key]
        header.append("Not simulated in this run, copied from %s: %s"
                      % (os.path.relpath(source, ROOT), ", ".join(missing)))
    dead = lost or values.get("dly_pass") == [0] * 64
    unexpected = [key for key in simulated if key not in values and not (dead and key in STROBE_TIMING)]
    if unexpected:
        raise ChainError("the block runs gave no %s" % ", ".join(unexpected))
    os.makedirs(os.path.join(env["SIGNOFF_DIR"], "model"), exist_ok=True)
    ordered = {key: values[key] for part in PARTS for key in KEYS[part] if key in values}
    return write_params(os.path.join(env["SIGNOFF_DIR"], "model", "params.txt"), ordered, header)


def strobe_codes(env, folder, terms, vdd, jobs, logs):
    """Delay table of the line and the codes that pass the strobe, with probe runs between the last pass and the first loss.

    Returns the parameter entries and the header lines that say which codes lose the strobe.
    """
    timing = strobe.dly_timing(folder, vdd, strobe.DLY_CODES)
    missed = []

    def figures():
        """dly_figures, after a run at every code when the bit weights miss a simulated one."""
        try:
            return strobe.dly_figures(timing)
        except strobe.WeightsMiss as miss:
            missed.append(str(miss))
        rest = [code for code in range(64) if code not in timing]
        progress("%s, so the line runs at every code" % missed[0])
        decks = []
        for start in range(0, len(rest), EVERY_CODE_DECK):
            name = "dly_every%d" % (start // EVERY_CODE_DECK)
            strobe.dly_deck(env, folder, "sweep", terms, rest[start:start + EVERY_CODE_DECK]).write(
                os.path.join(folder, name + ".sp"))
            decks.append((name, os.path.join(folder, name + ".sp")))
        logs.update(run_decks(decks, jobs))
        timing.update(strobe.dly_timing(folder, vdd, rest))
        return strobe.dly_figures(timing)

    table, passes, undecided, skew, error = figures()

    # Probe the codes between the last pass and the first loss
    for number in range(PROBE_ROUNDS):
        if not undecided:
            break
        picks = strobe.probe_codes(table, undecided, PROBE_CODES)
        progress("the strobe is lost above %.1f ps, so the line runs at codes %s"
                 % (min(table[code] for code, value in timing.items() if value is None) * 1e12,
                    ", ".join(str(code) for code in picks)))
        decks = []
        for half, subset in enumerate((picks[0::2], picks[1::2])):
            if subset:
                name = "dly_probe%d_%d" % (number, half)
                strobe.dly_deck(env, folder, "sweep", terms, subset).write(os.path.join(folder, name + ".sp"))
                decks.append((name, os.path.join(folder, name + ".sp")))
        logs.update(run_decks(decks, jobs))
        timing.update(strobe.dly_timing(folder, vdd, picks))
        table, passes, undecided, skew, error = figures()

    # Report the codes that lose the strobe
    lost_codes = [code for code in range(64) if not passes[code]]
    header = []
    if missed:
        header.append("%s, so the line ran at every code and each passing code keeps its own delay." % missed[0])
    if not lost_codes:
        progress("pad to ckr %.1f to %.1f ps over the codes, bit weights miss code 63 by %.1f ps"
                 % (table[0] * 1e12, table[-1] * 1e12, error * 1e12))
        return {"values": dict(dly_s=table, dly_pass=passes, ckf_skew_s=skew), "header": header}
    ranges = code_ranges(lost_codes)
    progress("the strobe path loses the strobe at dly %s (%d of 64 codes, runs at codes %s)"
             % (ranges, len(lost_codes), ", ".join(str(code) for code in sorted(timing))))
    if skew is None:
        header.append("The strobe path loses the strobe at every dly code, so the model closes its eye.")
        return {"values": dict(dly_pass=passes), "header": header}
    header.append("The strobe path loses the strobe at dly %s (%d of 64 codes), so the model's slicers"
                  % (ranges, len(lost_codes)))
    header.append("receive no data there. Each other code passes it, from runs at codes %s."
                  % ", ".join(str(code) for code in sorted(timing)))
    if undecided:
        header.append("After %d probe rounds, codes %s are still undecided and are taken as lost."
                      % (PROBE_ROUNDS, code_ranges(undecided)))
    header.append("dly_s at a lost code comes from the bit weights and only paces rck in the model.")
    if error is None:
        header.append("No passing code with more than one bit set was run, so the bit weights are not checked.")
    return {"values": dict(dly_s=table, dly_pass=passes, ckf_skew_s=skew), "header": header}


def code_ranges(codes):
    """Codes as runs, for example 33 to 63 or 5, 7 to 9."""
    runs = []
    for code in sorted(codes):
        if runs and code == runs[-1][1] + 1:
            runs[-1][1] = code
        else:
            runs.append([code, code])
    return ", ".join("%d" % first if first == last else "%d to %d" % (first, last) for first, last in runs)


def launch_values(folder, probes, vdd, t50, name, cycles, first):
    """Parameter entries of the transmit-pair run: the edge counts, and the launch offset of the edges kept."""
    launch_s, counted, kept = strobe.launch_figures(folder, probes, vdd, t50, name, cycles, first)
    values = {"strobe_edges": [counted, kept]}
    if kept < counted:
        progress("the strobe lost %d of %d edges at the far end (no crossing within %.0f ps of the settled edges "
                 "that end the run)" % (counted - kept, counted, strobe.LAUNCH_SPREAD * 1e12))
    if launch_s is not None:
        values["strobe_launch_s"] = launch_s
        progress("strobe crosses %.1f ps after the data step's 50%% point" % (launch_s * 1e12))
    return values


def longer_launch(env, folder, codes, jobs, logs):
    """Run the transmit pair SETTLE_PERIODS longer; its run name, cycle count and probes."""
    name, cycles = "launch_settle", strobe.LAUNCH_CYCLES + strobe.SETTLE_PERIODS
    deck, probes = strobe.launch_deck(env, folder, codes, cycles, name)
    deck.write(os.path.join(folder, name + ".sp"))
    logs.update(run_decks([(name, os.path.join(folder, name + ".sp"))], jobs))
    return name, cycles, probes


def longer_launch_needed(lost, launch_name):
    """Whether the transmit pair runs again for longer: it lost launch edges and has not yet run longer."""
    return lost > 0 and launch_name == "launch"


def strobe_loss(values):
    """Edges that the strobe lost at the far end, and the launch edges counted."""
    edges = values.get("strobe_edges")
    if edges is None:
        raise ChainError("the parameters hold no strobe_edges")
    whole = all(isinstance(count, (int, float)) and not isinstance(count, bool) and math.isfinite(count)
                and count == int(count) for count in edges)
    if len(edges) != 2 or not whole or edges[0] < 1 or not 0 <= edges[1] <= edges[0]:
        raise ChainError("strobe_edges %s is not a count of launch edges and of those kept at the far end"
                         % (list(edges),))
    return int(edges[0] - edges[1]), int(edges[0])


def committed_params(corner):
    path = os.path.join(ROOT, "tests", "cases", "model_%s.params" % corner)
    if not os.path.isfile(path):
        raise ChainError("keys outside the simulated parts need %s, which does not exist"
                         % os.path.relpath(path, ROOT))
    return path


def zq_run(module, function, what, env, run_dir):
    """One of zqrep's transistor runs, as a finite number, or a ChainError that says which run failed."""
    try:
        runs = importlib.import_module(module)
    except ImportError as error:
        raise ChainError("the %s run cannot be imported (%s)" % (what, error)) from None
    os.makedirs(run_dir, exist_ok=True)
    try:
        value = getattr(runs, function)(env, run_dir)
    except Exception as error:
        raise ChainError("the %s run failed: %s" % (what, error)) from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ChainError("the %s run returned %r, not a number" % (what, value))
    return float(value)


def comparator_offset(env, run_dir):
    return zq_run("zqruns", "comparator_offset", "zqrep comparator", env, run_dir)


def settle_time(env, run_dir):
    tau = zq_run("zqsettle", "time_constant", "replica settling", env, run_dir)
    if not tau > 0:
        raise ChainError("the replica settling run returned %r, not a time constant" % (tau,))
    return tau


def check_tables(table):
    # Refuse impedance tables of the wrong length, which the model would index out of step
    for name, size in TABLE_SIZES.items():
        if len(table.get(name, ())) != size:
            raise ChainError("impedance table %s holds %d entries, not %d" % (name, len(table.get(name, ())), size))


# Training on the model

def parse_train(text, steps="all"):
    """Read the training top's output into (codes, statuses, model figures)."""
    codes, statuses, figures = {}, {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith(("FATAL", "ERROR")) or line.startswith(("Fatal", "Error")):
            raise ChainError("training reported line %d: %s" % (number, line.strip()))
        match = re.match(r"^(code|status|model)\.(\w+)\s*=\s*(\S+)\s*$", line)
        if not match:
            if re.match(r"^(code|status|model)\.", line):
                raise ChainError("training output line %d is garbled: %s" % (number, line.strip()))
            continue
        group, name, text_value = match.groups()
        store = {"code": codes, "status": statuses, "model": figures}[group]
        if name in store:
            raise ChainError("training printed %s.%s twice" % (group, name))
        try:
            value = int(text_value) if group != "model" else float(text_value)
        except ValueError:
            raise ChainError("training output line %d has no number: %s" % (number, line.strip())) from None
        if group == "model" and not math.isfinite(value):
            raise ChainError("model.%s is not finite" % name)
        store[name] = value
    needed = CODES if steps == "all" else CODES[:4]
    missing = [name for name in needed if name not in codes]
    if missing:
        raise ChainError("training printed no code for %s" % ", ".join(missing))
    for name, value in codes.items():
        if name in CODE_WIDTHS and not 0 <= value < 1 << CODE_WIDTHS[name]:
            raise ChainError("code %s = %d does not fit in %d bits" % (name, value, CODE_WIDTHS[name]))
    if not statuses:
        raise ChainError("training printed no status")
    if steps == "all":
        missing = [name for name in MODEL_FIGURES if name not in figures]
        if missing:
            raise ChainError("the model printed no %s" % ", ".join(missing))
    return codes, statuses, figures


def train(env, params_path, run_dir, far_end="loopback", steps="all"):
    """Compile and run the training top on the model; returns (codes, model figures)."""
    if far_end not in ("loopback", "dram") or steps not in ("all", "cal"):
        raise ChainError("far_end must be loopback or dram and steps all or cal")
    read_params(params_path)
    folder = os.path.join(os.path.abspath(run_dir), "train_%s_%s" % (far_end, steps))
    os.makedirs(folder, exist_ok=True)
    sources = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv"))) + \
        sorted(glob.glob(os.path.join(ROOT, "model", "*.sv"))) + [os.path.join(ROOT, "tb", "train.sv")]
    for path in sources:
        if not os.path.isfile(path):
            raise ChainError("%s is missing" % os.path.relpath(path, ROOT))
    if not any("/rtl/" in path for path in sources) or not any("/model/" in path for path in sources):
        raise ChainError("rtl/ or model/ holds no SystemVerilog")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ChainError("%s is not installed" % tool)

    # Compile
    image = os.path.join(folder, "train.vvp")
    progress("compiling the logic, the model and the training top")
    compiled = subprocess.run(["iverilog", "-g2012", "-o", image] + sources, capture_output=True, text=True)
    with open(os.path.join(folder, "iverilog.log"), "w") as f:
        f.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise ChainError("iverilog failed (%d): %s" % (compiled.returncode, compiled.stderr.strip()[-2000:]))

    # Run, streaming the progress lines
    command = ["vvp", "-n", image, "+params=%s" % os.path.abspath(params_path), "+far_end=%s" % far_end,
               "+steps=%s" % steps]
    progress("training on the model (%s, steps %s)" % (far_end, steps))
    started = cpu_children()
    lines = []
    with subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, cwd=folder) as run:
        for line in run.stdout:
            lines.append(line)
            if line.startswith(("train:", "model: the strobe")) or "training state" in line:
                progress(line.strip())
        status = run.wait()
    text = "".join(lines)
    with open(os.path.join(folder, "vvp.log"), "w") as f:
        f.write(text)
    progress("training took %.1f CPU s" % (cpu_children() - started))
    if status != 0:
        raise ChainError("vvp exited with %d, see %s" % (status, os.path.join(folder, "vvp.log")))
    codes, statuses, figures = parse_train(text, steps)
    for name, value in sorted(statuses.items()):
        progress("status %s = %d" % (name, value))
    return codes, figures


# Bench commands

def lane_offset_ui(params_path, lane_figures):
    """The lane's sampling instant against its eye centre, with the slicer's own shift from the block runs."""
    values = read_params(params_path)
    shift = values["sample_offset_s"][0] - values["rx_delay_s"][0]
    if "strobe_offset_ps" not in lane_figures:
        raise ChainError("the lane returned no strobe_offset_ps")
    offset = (lane_figures["strobe_offset_ps"] * 1e-12 + shift) / UI
    return (offset + 0.5) % 1.0 - 0.5


def generate(corner, jobs=2):
    """Regenerate tests/cases/model_CORNER.params through the corner's header and netlist."""
    folder = os.path.join(ROOT, "build", "runs", "chain", "params_%s" % corner)
    shutil.rmtree(folder, ignore_errors=True)
    made = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "simenv.py"), folder, corner,
                           "--cells", ",".join(CELLS)], capture_output=True, text=True)
    if made.returncode != 0:
        raise ChainError("simenv.py failed: %s" % made.stderr.strip())
    env = {}
    for line in made.stdout.splitlines():
        name, _, value = line.replace("export ", "", 1).partition("=")
        env[name] = value
    env["vdd"] = float(env["SIGNOFF_VDD"])
    path = block_runs(env, folder, jobs=jobs)
    target = os.path.join(ROOT, "tests", "cases", "model_%s.params" % corner)
    with open(path) as f:
        body = f.read()
    with open(target, "w") as f:
        f.write("# Generated by `build/venv/bin/python benches/chain.py params %s`, do not edit\n" % corner)
        f.write(body)
    read_params(target)
    return target


def main():
    parser = argparse.ArgumentParser(description="Block runs, model and training at the corner of $SIGNOFF_HEADER")
    parser.add_argument("command", choices=("model", "lane", "params"))
    parser.add_argument("corner", nargs="?", help="corner of the params command")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="ngspice runs at once")
    args = parser.parse_args()
    try:
        if args.command == "params":
            if not args.corner:
                parser.error("params needs a corner")
            print("chain: wrote %s" % generate(args.corner, args.jobs), flush=True)
            return
        env = benchenv.environment("chain", CELLS, ("SIGNOFF_CORNER", "SIGNOFF_VDD"))
        run_dir = env["SIGNOFF_DIR"]
        progress("corner %s" % env["SIGNOFF_CORNER"])
        params = block_runs(env, run_dir, jobs=args.jobs)
        codes, figures = train(env, params, run_dir)
        values = read_params(params)
        lost, counted = strobe_loss(values)
        passes = values.get("dly_pass", [0] * 64)
        if args.command == "lane" and (lost or not passes[codes["dly"]]):
            # Run the lane on a lost strobe all the same, so that its errors measure the miss
            reason = "the strobe lost %d of %d edges at the far end" % (lost, counted) if lost else \
                "the strobe path loses the strobe at dly %d" % codes["dly"]
            progress("%s, so the lane runs on the codes that training left and counts its errors" % reason)
        if args.command == "lane":
            import lane
            progress("transistor lane with the trained codes")
            result = lane.run_lane(env, {name: codes[name] for name in CODES}, run_dir)
    except (ChainError, BlockRunError) as error:
        benchenv.fail("chain", str(error))

    # Print the figures
    # The lane bench prints the lane's eye under the plain names, so the model's go out only here.
    if args.command == "model":
        for name in MODEL_FIGURES:
            print("%s = %.4f" % (name, figures[name]))
    for name in CODES:
        print("code_%s = %d" % (name, codes[name]))
    if args.command == "lane":
        for name, value in result.items():
            print("%s = %s" % (name, value))
        if not result.get("eye_height_mv", 0) > 0:
            benchenv.fail("chain", "the lane's eye is shut, so the model's error has no meaning")
        lane_offset = lane_offset_ui(params, result)
        print("model_error_pct = %.2f"
              % (abs(figures["eye_height_mv"] - result["eye_height_mv"]) / result["eye_height_mv"] * 100))
        print("model_eye_height_mv = %.2f" % figures["eye_height_mv"])
        print("lane_sample_offset_ui = %.4f" % lane_offset)
        print("model_sample_offset_ui = %.4f" % figures["sample_offset_ui"])
        print("sampling_error_ui = %.4f" % abs(lane_offset - figures["sample_offset_ui"]))


if __name__ == "__main__":
    main()
