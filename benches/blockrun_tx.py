# Transmitter and channel block runs
import os

import numpy as np

import benchenv
import measure
import stagehold
import zqruns
from blockrun_deck import BlockRunError, Deck, pulse_points

UI = 500e-12
UNITS = 48
COARSE_BITS = {"pu": zqruns.WIDTHS["zcu"], "pd": zqruns.WIDTHS["zcd"]}
COARSE = {mode: 1 << bits for mode, bits in COARSE_BITS.items()}
FINE = 64
SWEEP_STEP = 0.0025
DAC_CHECK = (0, 1, 22, 41, 62, 63)
DAC_TOLERANCE = 0.5e-3
TARGET_OHM = 50.0
ZQ_NULL_PU = 1 / 3
ZQ_NULL_PD = 0.3293
CLOCK_EDGE = 50e-12
DATA_EDGE = 80e-12
DATA_SOURCE_OHM = 1000
NEIGHBOUR_EDGE = 50e-12
DRAM_VDDQ = 1.35
DRAM_OHM = 40.0
DRAM_EDGE = 60e-12
DRAM_PIN = 1.0e-12
PULSE_DT = 10e-12
PULSE_WINDOW = 12e-9
PULSE_SAMPLES = 1150
SETTLE_FRACTION = 0.01
DRAM_START = 1e-9
PULSE_BIT_EDGE = 4
T_MAX = 40e-12
DAC = "xdac zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 {p} {n} vdd 0 zqdac"

# Impedance tables: the leg each one sweeps and its pad level as a fraction of vdd
# r_unit is the driver's V/I at VDD/2, and r_zq the replica's legs where zqrep nulls them.
TABLES = (("r_unit_pu", "pu", 0.5), ("r_unit_pd", "pd", 0.5), ("r_zq_pu", "pu", ZQ_NULL_PU),
          ("r_zq_pd", "pd", ZQ_NULL_PD))


# Impedance tables

def dac_deck(env):
    """The zqdac's string taps from one operating point, and its output at a few codes."""
    deck = Deck("* zqdac outputs", env)
    deck.add("vdd vdd 0 {vdd}")
    for prefix in ("zpu", "zpd"):
        deck.code(prefix, 0, 6)
    deck.add(DAC.format(p="dac_p", n="dac_n"), "cw_vctlp dac_p 0 50f", "cw_vctln dac_n 0 50f")

    # Read every tap of both strings
    # The muxes carry no DC current, so code k puts tap k on the output (code 63 the rail). The
    # codes in DAC_CHECK go through the muxes to prove it.
    lines = ["option klu", "op"]
    for tap in range(FINE - 1):
        lines.append('echo "TAP %d $&v(xdac.tp%d) $&v(xdac.tn%d)"' % (tap, tap, tap))
    lines.append("destroy all")
    for code in DAC_CHECK:
        for bit in range(6):
            level = ((code >> bit) & 1) * deck.vdd
            lines += ["alter v_zpu%d dc = %g" % (bit, level), "alter v_zpd%d dc = %g" % (bit, level)]
        lines += ["op", 'echo "DAC %d $&v(dac_p) $&v(dac_n)"' % code, "destroy all"]
    deck.control(*lines)
    return deck


def sweep_deck(env, folder):
    """DC sweeps of one txout unit's legs over the control voltage at every coarse code and table."""
    deck = Deck("* txout unit current against the control voltage", env)
    deck.add("vdd vdd 0 {vdd}", "vddq vddq 0 {vdd}")

    # Drive the unit's gates as txout's predrivers and finger switches leave them at DC
    # The switches are static pass gates and the predrivers end at the rails, so one unit alone
    # gives the same V/I as the 48 units of the cell and sweeps in a fraction of the time. The
    # gates draw no DC current, so each finger gate is tied to its control line or its off level
    # by a pair of resistors whose values are swapped between sweeps.
    deck.add("v_pug pug 0 0", "v_pdg pdg 0 0", "v_vctlp vctlp 0 0", "v_vctln vctln 0 {vdd}",
             "v_pad pad 0 {vdd/2}")
    for bit in range(COARSE_BITS["pu"]):
        deck.add("r_gp%d_on gp%d vctlp 1e12" % (bit, bit), "r_gp%d_off gp%d vddq 1" % (bit, bit))
    for bit in range(COARSE_BITS["pd"]):
        deck.add("r_gn%d_on gn%d vctln 1e12" % (bit, bit), "r_gn%d_off gn%d 0 1" % (bit, bit))
    # Sweep zqrep's device-for-device copy of the unit, because txout has no unit subcircuit once extracted
    deck.add("xunit pad pug pdg gp0 gp1 gp2 gp3 vctlp gn0 gn1 gn2 gn3 gn4 vctln vddq 0 zqrep_unit units=1")

    # Sweep one coarse code at a time
    # The pull-up control range is 0 to 0.28 VDD and the pull-down's 0.75 VDD to VDD, so each sweep
    # runs a step past the rail to hold the rail code inside it.
    lines = []
    for name, mode, pad in TABLES:
        on = mode == "pu"
        lines += ["alter v_pad dc = %g" % (pad * deck.vdd),
                  "alter v_pug dc = %g" % (0 if on else deck.vdd), "alter v_pdg dc = %g" % (0 if on else deck.vdd)]
        for coarse in range(COARSE[mode]):
            for leg, side in (("gp", "pu"), ("gn", "pd")):
                for bit in range(COARSE_BITS[side]):
                    active = side == mode and (coarse >> bit) & 1
                    lines += ["alter r_%s%d_on = %g" % (leg, bit, 1 if active else 1e12),
                              "alter r_%s%d_off = %g" % (leg, bit, 1e12 if active else 1)]
            if on:
                lines += ["alter v_vctln dc = %g" % deck.vdd,
                          "dc v_vctlp %g %g %g" % (-SWEEP_STEP, 0.32 * deck.vdd, SWEEP_STEP)]
            else:
                lines += ["alter v_vctlp dc = 0",
                          "dc v_vctln %g %g %g" % (0.7 * deck.vdd, deck.vdd + SWEEP_STEP, SWEEP_STEP)]
            lines += ["wrdata %s i(v_pad)" % os.path.join(folder, "sweep_%s_%d.dat" % (name, coarse)),
                      "destroy all"]
    deck.control(*lines)
    return deck


def dac_levels(log, vdd):
    taps = {}
    checks = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] in ("TAP", "DAC"):
            try:
                (taps if words[0] == "TAP" else checks)[int(words[1])] = (float(words[2]), float(words[3]))
            except ValueError:
                raise BlockRunError("garbled zqdac line: %s" % line.strip()) from None
    if sorted(taps) != list(range(FINE - 1)) or sorted(checks) != sorted(DAC_CHECK):
        raise BlockRunError("the zqdac run gave %d of %d taps and %d of %d checked codes"
                            % (len(taps), FINE - 1, len(checks), len(DAC_CHECK)))
    levels = [taps[code] for code in range(FINE - 1)] + [(0.0, vdd)]
    for code, (vctlp, vctln) in checks.items():
        if abs(vctlp - levels[code][0]) > DAC_TOLERANCE or abs(vctln - levels[code][1]) > DAC_TOLERANCE:
            raise BlockRunError("zqdac code %d gives %.4f/%.4f V against taps of %.4f/%.4f V"
                                % (code, vctlp, vctln, levels[code][0], levels[code][1]))
    return levels


def sweep_table(path):
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError):
        raise BlockRunError("sweep table %s is missing or garbled" % path) from None
    if table.shape[0] < 8 or table.shape[1] != 2 or not np.all(np.isfinite(table)) \
            or np.any(np.diff(table[:, 0]) <= 0):
        raise BlockRunError("sweep table %s is short or garbled" % path)
    return table[:, 0], table[:, 1]


def impedance_table(folder, levels, vdd):
    """Interpolate every coarse and fine code from the sweeps, 1024 unit resistances a pull-up table
    and 2048 a pull-down table, indexed coarse * 64 + fine.

    Each resistance is the leg's voltage over its current at the table's pad level. The
    driver's tables also go out under "pu" and "pd".
    """
    table = {}
    for name, mode, pad in TABLES:
        volts = pad * vdd if mode == "pd" else (1 - pad) * vdd
        table[name] = []
        for coarse in range(COARSE[mode]):
            path = os.path.join(folder, "sweep_%s_%d.dat" % (name, coarse))
            control, current = sweep_table(path)
            for fine in range(FINE):
                vctl = levels[fine][0 if mode == "pu" else 1]
                if not control[0] <= vctl <= control[-1]:
                    raise BlockRunError("control voltage %.4f V of %s code %d is outside the sweep"
                                        % (vctl, name, fine))
                amps = float(np.interp(vctl, control, current))

                # The pad source takes the pull-up current (positive) and gives the pull-down's
                if mode == "pu" and amps <= 0 or mode == "pd" and amps >= 0:
                    raise BlockRunError("%s leg at code %d/%d drives the wrong way (%g A)"
                                        % (name, coarse, fine, amps))
                table[name].append(volts / abs(amps))
    table["pu"], table["pd"] = table["r_unit_pu"], table["r_unit_pd"]
    return table


def nearest_codes(table):
    """Coarse and fine codes whose 48 units come nearest 50 ohm, ties going to mid-trim."""
    codes = {}
    for mode, coarse_name, fine_name in (("pu", "zcu", "zpu"), ("pd", "zcd", "zpd")):
        if len(table[mode]) != COARSE[mode] * FINE:
            raise BlockRunError("the %s table holds %d entries, not %d"
                                % (mode, len(table[mode]), COARSE[mode] * FINE))
        index = min(range(COARSE[mode] * FINE),
                    key=lambda i: (round(abs(table[mode][i] / UNITS - TARGET_OHM), 3), abs(i % FINE - 32)))
        codes[coarse_name] = index // FINE
        codes[fine_name] = index % FINE
        codes[mode + "_ohm"] = table[mode][index] / UNITS
    return codes


# Pulse responses

def data_stage(pad):
    """The data output stage on the bench's code, data and clock nets."""
    return benchenv.output_stage("xtx", "ev od evp odp ck ckb",
                                 "tap0 tap1 tap2 tap3 zcu0 zcu1 zcu2 zcu3 zcd0 zcd1 zcd2 zcd3 zcd4"
                                 " oe odt vctlp vctln",
                                 pad, "vddq vdd 0")


def common_tx(deck, codes):
    """Supplies, the shared DAC and codes, the neighbours' pads and the strobe lines parked."""
    deck.add("vdd vdd 0 {vdd}", "vddq vddq 0 {vdd}", "vdd_pad vdd_pad 0 {vdd}")
    deck.code("zpu", codes["zpu"], 6)
    deck.code("zpd", codes["zpd"], 6)
    deck.code("zcu", codes["zcu"], COARSE_BITS["pu"])
    deck.code("zcd", codes["zcd"], COARSE_BITS["pd"])
    deck.add(DAC.format(p="vctlp", n="vctln"), "cw_vctlp vctlp 0 50f", "cw_vctln vctln 0 50f")


def far_end(deck, pad):
    """The parts of the receiving slice on its pad node: pad, ODT at the shared codes, two slicers."""
    # rxref, dqsdly and the demux hang off the slicers' gates and clocks only, so they are left
    # out to keep these runs short. The slicers' references sit at a quiet level near VDD/4.
    deck.static("rx_oe", 0)
    deck.static("rx_odt", 1)
    deck.add("xrxpad %s rx_core vdd_pad 0 pad" % pad)
    deck.add(*benchenv.output_stage("xodt", "0 0 0 0 0 vdd",
                                    "0 0 0 0 zcu0 zcu1 zcu2 zcu3 zcd0 zcd1 zcd2 zcd3 zcd4 rx_oe rx_odt vctlp vctln",
                                    pad, "vddq vdd 0"))
    deck.add("v_rx_ref rx_ref_src 0 {vdd*32/128}", "r_rx_ref rx_ref_src rx_ref 3.5k", "cw_rx_ref rx_ref 0 10f",
             "v_rx_off rx_off 0 0",
             "xsr rx_core rx_ref rx_ref rx_off rx_off q0 vdd 0 slicer",
             "xsf rx_core rx_ref rx_ref rx_off rx_off q1 vdd 0 slicer",
             "cw_rx_out %s 0 15f" % pad, "cw_rx_core rx_core 0 10f", "cw_q0 q0 0 4f", "cw_q1 q1 0 4f")


def serialiser_load(deck):
    """ser8 on ck and ckb, with txslice's clock wires, so that the mux clock has its lane timing."""
    # ser8 clocks on ck and ckb in the slice, and without it ck crossed about 20 ps early at
    # ss_cold against the strobe's cq. Its outputs go to spare nets, so the bench drives the mux.
    deck.add("xser_load 0 0 0 0 0 0 0 0 ck ckb rst ser_ev ser_od ser_evp ser_odp ser_ck250 vdd 0 ser8",
             "cw_ck ck 0 8f", "cw_ckb ckb 0 8f", "cw_rst rst 0 4f", "cw_ser_ev ser_ev 0 4f", "cw_ser_od ser_od 0 4f",
             "cw_ser_evp ser_evp 0 4f", "cw_ser_odp ser_odp 0 4f", "cl_ser_ck250 ser_ck250 0 10f")


def neighbour_sources(deck, pulses):
    # Drive each neighbour behind 50 ohm and terminate its far end, as the lane does
    deck.add("xpan an an_core vdd_pad 0 pad", "xpaf af af_core vdd_pad 0 pad",
             "xpbn bn bn_core vdd_pad 0 pad", "xpbf bf bf_core vdd_pad 0 pad",
             "r_af af 0 50", "r_bf bf 0 50")
    for net in ("an", "bn"):
        if net in pulses:
            deck.pwl(net, pulse_points(pulses[net], UI, NEIGHBOUR_EDGE, deck.vdd), 50)
        else:
            deck.add("r_%s_park %s 0 50" % (net, net))


def clock_bursts(deck, cycles, period=1e-9, start=1e-9):
    """The four bench clock phases for a number of cycles behind 50 ohm, then parked low."""
    for pin, fraction in (("ck0", 0.0), ("ck90", 0.25), ("ck180", 0.5), ("ck270", 0.75)):
        points = [(0.0, 0.0)]
        for cycle in range(cycles):
            rise = start + (cycle + fraction) * period
            points += [(rise, 0.0), (rise + CLOCK_EDGE, deck.vdd),
                       (rise + period / 2, deck.vdd), (rise + period / 2 + CLOCK_EDGE, 0.0)]
        deck.pwl(pin, points, 50)


def pulse_deck(env, folder, codes, kind):
    """txout into the channel and the far end: a one-UI data pulse (main) or one on each neighbour (xtalk)."""
    deck = Deck("* pulse response, %s" % kind, env, ("channel/channel.spice",))
    deck.add(".option num_threads=1 klu")
    common_tx(deck, codes)
    deck.code("tap", 0, 4)
    deck.static("oe", 1)
    deck.static("odt", 0)
    deck.add(*data_stage("dqn"))

    # Start the retimers low, as the data sources are
    deck.add(stagehold.retimer_ic(env["SIGNOFF_NETLIST"], {"ev": 0, "od": 0, "evp": 0, "odp": 0}, deck.vdd))
    deck.add("xpad dqn tx_rx vdd_pad 0 pad",
             "cw_tx_out dqn 0 15f", "cw_ev ev 0 4f", "cw_od od 0 4f", "cw_evp evp 0 4f", "cw_odp odp 0 4f")
    for net in ("od", "evp", "odp"):
        deck.static(net, 0)
    t_bit = 1e-9 + CLOCK_EDGE / 2 + PULSE_BIT_EDGE * 1e-9
    if kind == "main":
        # Clock the mux from the bench phases through txclk, parked once the pulse has left
        clock_bursts(deck, PULSE_BIT_EDGE + 2)
        deck.add("rrstn vdd rstn 1k", "xclk ck0 ck90 ck180 ck270 rstn ck ckb cq cqb rst vdd 0 txclk", "cl_cq cq 0 20f", "cl_cqb cqb 0 20f")
        serialiser_load(deck)

        # Set ev for the one ck high phase that starts the pulse
        # ev changes in the middle of the ck low phase on each side, so the mux edge alone times the bit.
        deck.pwl("ev", [(0.0, 0.0), (t_bit - 0.3e-9, 0.0), (t_bit - 0.3e-9 + DATA_EDGE, deck.vdd),
                        (t_bit + 0.7e-9, deck.vdd), (t_bit + 0.7e-9 + DATA_EDGE, 0.0)], DATA_SOURCE_OHM)
        aggressors = {}
        stop = t_bit + PULSE_WINDOW
    else:
        # Hold the victim's driver low
        # The retimers hold state, so they are clocked with ev low for a few cycles before the
        # clock parks, rather than left to the operating point.
        clock_bursts(deck, PULSE_BIT_EDGE)
        deck.add("rrstn vdd rstn 1k", "xclk ck0 ck90 ck180 ck270 rstn ck ckb cq cqb rst vdd 0 txclk", "cl_cq cq 0 20f", "cl_cqb cqb 0 20f")
        serialiser_load(deck)
        deck.static("ev", 0)
        aggressors = {"an": t_bit, "bn": t_bit + PULSE_WINDOW}
        stop = t_bit + 2 * PULSE_WINDOW

    # Channel, neighbours and the far end
    deck.add("xch dqn dqf an af bn bf stn stf scn scf 0 channel",
             "r_stn stn 0 50", "r_stf stf 0 50", "r_scn scn 0 50", "r_scf scf 0 50")
    neighbour_sources(deck, aggressors)
    far_end(deck, "dqf")

    probes = ["v(dqf)", "v(rx_core)"] + (["v(ck)"] if kind == "main" else [])
    deck.add(".save %s" % " ".join(probes))
    deck.control("tran 5p %g 0 %g" % (stop, T_MAX),
                 "wrdata %s %s" % (os.path.join(folder, kind + ".dat"), " ".join(probes)))
    return deck, probes, t_bit, aggressors


def dram_deck(env, folder, codes):
    """The DRAM bench model sends a one-UI pulse into the controller's pad and ODT."""
    deck = Deck("* pulse response of a DRAM read", env, ("channel/channel.spice",))
    deck.add(".option num_threads=1 klu")
    common_tx(deck, codes)
    deck.add("xch dqn dqf an af bn bf stn stf scn scf 0 channel",
             "r_stn stn 0 50", "r_stf stf 0 50", "r_scn scn 0 50", "r_scf scf 0 50")
    neighbour_sources(deck, {})
    far_end(deck, "dqn")

    # Drive 40 ohm from the DRAM's own supply with 60 ps edges into its 1 pF pin
    deck.pwl("dram", pulse_points(DRAM_START, UI, DRAM_EDGE, DRAM_VDDQ), DRAM_OHM)
    deck.add("c_dram_pin dram 0 %g" % DRAM_PIN, "r_dram_pin dram dqf 0.01")
    probes = ["v(dqn)"]
    deck.add(".save %s" % " ".join(probes))
    deck.control("tran 5p %g 0 %g" % (DRAM_START + PULSE_WINDOW, T_MAX),
                 "wrdata %s %s" % (os.path.join(folder, "dram.dat"), " ".join(probes)))
    return deck, probes


def resample(time, wave, t_zero):
    grid = t_zero + PULSE_DT * np.arange(PULSE_SAMPLES)
    if grid[-1] > time[-1] or grid[0] < time[0]:
        raise BlockRunError("the response window %.2f to %.2f ns is outside the run"
                            % (grid[0] * 1e9, grid[-1] * 1e9))
    return np.interp(grid, time, wave)


def settled(name, response, peak):
    if abs(response[-1]) > SETTLE_FRACTION * peak:
        raise BlockRunError("%s has %.2f mV left at the end of its window" % (name, response[-1] * 1e3))


def read(folder, name, probes):
    try:
        return measure.read_wrdata(os.path.join(folder, name + ".dat"), probes)
    except ValueError as error:
        raise BlockRunError(str(error)) from None


def main_figures(folder, probes, t_bit, vdd):
    data = read(folder, "main", probes)
    time = data["time"]

    # Take t = 0 at the ck crossing at the mux that selects the bit
    rising = measure.edges(time, data["v(ck)"], vdd / 2, rising=True)
    near = rising[np.abs(rising - t_bit) < 0.3e-9]
    if near.size != 1:
        raise BlockRunError("found %d ck edges near the pulse's launch" % near.size)
    t_zero = float(near[0])
    main = resample(time, data["v(dqf)"], t_zero)
    # A weak pulse is measured as it is, so that a slow or broken driver closes the model's eye;
    # only a pulse that never rises cannot be timed.
    peak = float(main.max())
    if peak <= 0:
        raise BlockRunError("the far-end pulse never rises (peak %.1f mV)" % (peak * 1e3))
    settled("the far-end pulse", main, peak)

    # Time the receive path from the far-end pad to the slicers' in pins on the leading edge
    after = time > t_zero
    pad_edge = measure.edges(time[after], data["v(dqf)"][after], peak / 2, rising=True)
    input_edge = measure.edges(time[after], data["v(rx_core)"][after], peak / 2, rising=True)
    if pad_edge.size == 0 or input_edge.size == 0:
        raise BlockRunError("the pulse edge was not found at the pad or at the slicer input")
    return {"pulse_main": main, "rx_delay_s": float(input_edge[0] - pad_edge[0])}


def xtalk_figures(folder, probes, aggressors, main_peak):
    data = read(folder, "xtalk", probes)
    figures = {}

    # Cut each neighbour's response from its own window, t = 0 at its source's 50% point
    for net, key in (("an", "xtalk_a"), ("bn", "xtalk_b")):
        response = resample(data["time"], data["v(dqf)"], aggressors[net])
        settled(key, response, main_peak)
        figures[key] = response
    return figures


def dram_figures(folder, probes):
    data = read(folder, "dram", probes)
    response = resample(data["time"], data["v(dqn)"], DRAM_START)
    peak = float(response.max())
    if peak < 0.1:
        raise BlockRunError("the DRAM pulse peaks at %.1f mV only at the controller pad" % (peak * 1e3))
    settled("the DRAM pulse", response, peak)
    return response
