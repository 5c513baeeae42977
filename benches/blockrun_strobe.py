# Strobe launch and strobe path block runs
import os

import numpy as np

import measure
from blockrun_deck import BlockRunError, Deck
from blockrun_tx import UI, clock_bursts, common_tx, data_stage, neighbour_sources, serialiser_load

LAUNCH_CYCLES = 7
LAUNCH_FIRST = 3
SETTLE_PERIODS = 4
LAUNCH_SPREAD = 5e-12
STROBE_EDGE = 100e-12
STROBE_START = 1e-9
STROBE_CYCLES = 4
PERIOD = 1e-9
REPLAY_HARMONICS = 15
REPLAY_SAMPLES = 200
REPLAY_TOLERANCE = 10e-3
STROBE_LIVE = 0.2
DLY_CODES = (0, 1, 2, 4, 8, 16, 32, 63)
PULSE_CODE = 63
SWEEP_TAIL = 8.5e-9
QUIET_END = 1.5e-9
SUPERPOSITION_TOLERANCE = 25e-12
PULSE_WIDTHS = (100e-12, 150e-12, 200e-12, 250e-12, 300e-12, 350e-12, 400e-12, 450e-12, 500e-12)
PULSE_SWING = 0.5
PULSE_EDGE = 50e-12
PULSE_GAP = 3e-9
T_MAX = 20e-12
DQSDLY = "xline dqs dly0 dly1 dly2 dly3 dly4 dly5 ckr ckf vdd 0 dqsdly"


def step_t50(pulse, dt):
    """50% point of the step built from a one-UI pulse, as the model takes it."""
    pulse = np.asarray(pulse, dtype=float)
    steps = int(round(UI / dt))
    step = np.array([pulse[index::-steps].sum() for index in range(pulse.size)])
    final = step[-steps:].mean()
    if final <= 0:
        raise BlockRunError("the data pulse builds no rising step")
    above = np.flatnonzero(step >= final / 2)
    if above.size == 0 or above[0] == 0:
        raise BlockRunError("the data step has no 50% crossing")
    index = above[0]
    fraction = (final / 2 - step[index - 1]) / (step[index] - step[index - 1])
    return (index - 1 + fraction) * dt


# Transmit pair

def launch_deck(env, folder, codes, cycles=LAUNCH_CYCLES, name="launch"):
    """Data txout and the strobe transmitters from one txclk, through the channel to both far ends."""
    deck = Deck("* strobe launch against data", env, ("slice/strobe.spice", "channel/channel.spice"))
    deck.add(".option num_threads=1 klu")
    common_tx(deck, codes)
    deck.add("vdd_load vdd_load 0 {vdd}")

    # Clock the data and strobe transmitters
    clock_bursts(deck, cycles)
    deck.add("rrstn vdd rstn 1k", "xclk ck0 ck90 ck180 ck270 rstn ck ckb cq cqb rst vdd 0 txclk")
    serialiser_load(deck)

    # Hold the data low
    # The data's own timing comes from the pulse run through the same txclk and txout, so here the
    # data stage only loads ck as it does in the lane, and its pad is parked to save run time.
    deck.code("tap", 0, 4)
    deck.static("oe", 1)
    deck.static("odt", 0)
    for net in ("ev", "od", "evp", "odp"):
        deck.static(net, 0)
    deck.add(*data_stage("dqn"))
    deck.add("xpad dqn tx_rx vdd_pad 0 pad",
             "cw_tx_out dqn 0 15f", "cw_ev ev 0 4f", "cw_od od 0 4f", "cw_evp evp 0 4f", "cw_odp odp 0 4f",
             "xstx cq cqb zcu0 zcu1 zcu2 zcu3 zcd0 zcd1 zcd2 zcd3 zcd4 vctlp vctln stn scn vddq vdd 0 strobe_tx")

    # Channel, parked far-end data and the strobe receiver
    deck.add("xch dqn dqf an af bn bf stn stf scn scf 0 channel", "r_dqf dqf 0 50",
             "xsrx stf scf dqs vdd_load vdd 0 strobe_rx")
    neighbour_sources(deck, {})

    stop = STROBE_START + cycles * PERIOD + 1.5e-9
    probes = ["v(ck)", "v(stf)", "v(scf)"]
    deck.add(".save %s" % " ".join(probes))
    deck.control("tran 5p %g 0 %g" % (stop, T_MAX),
                 "wrdata %s %s" % (os.path.join(folder, name + ".dat"), " ".join(probes)))
    return deck, probes


def launch_figures(folder, probes, vdd, t50_main, name="launch", cycles=LAUNCH_CYCLES, first=LAUNCH_FIRST):
    """Strobe launch offset against the data's 50% point, and the launch edges that the far end kept.

    Every ck edge from first on is counted. An edge is kept when it belongs to the run of edges at
    the end of the window whose far-end crossings all lie within LAUNCH_SPREAD of each other, and
    lost when it has no crossing or comes before that run. Returns the mean offset of the kept
    edges (None when none is kept), the edges counted and the edges kept.
    """
    try:
        data = measure.read_wrdata(os.path.join(folder, name + ".dat"), probes)
    except ValueError as error:
        raise BlockRunError(str(error)) from None
    time = data["time"]
    ck = measure.edges(time, data["v(ck)"], vdd / 2, rising=True)
    strobe = measure.edges(time, data["v(stf)"] - data["v(scf)"], 0.0, rising=True)
    if ck.size < cycles - 1 or ck.size <= first:
        raise BlockRunError("the transmit pair gave %d ck edges for %d clock cycles" % (ck.size, cycles))

    # Pair each ck edge with the strobe crossing nearest half a UI after the data's 50% point
    offsets = []
    for edge in ck[first:]:
        expected = edge + t50_main + UI / 2
        nearest = strobe[np.argmin(np.abs(strobe - expected))] if strobe.size else np.inf
        offsets.append(nearest - edge - t50_main if abs(nearest - expected) < UI else None)

    # Keep the settled run at the end of the window
    kept = []
    for offset in reversed(offsets):
        if offset is None or max(kept + [offset]) - min(kept + [offset]) > LAUNCH_SPREAD:
            break
        kept.insert(0, offset)
    launch = float(np.mean(kept)) if kept else None
    return launch, len(offsets), len(kept)


# Far-end strobe of the transmit pair

class WeightsMiss(BlockRunError):
    """The bit weights miss a simulated code by more than SUPERPOSITION_TOLERANCE, so only a run at every code gives the table."""


class NoStrobePeriod(BlockRunError):
    pass


class StrobeMoving(NoStrobePeriod):
    pass


def far_end_strobe(folder, name="launch", further=0):
    """One settled period of the strobe at the far-end pads of a transmit-pair run, as Fourier terms.

    The period starts half a UI before a far-end rising crossing, in the low phase, and must repeat
    the period before it within REPLAY_TOLERANCE on both lines. A run of further extra cycles is
    read from the period that many crossings before the second-to-last one, and the first period
    that repeats is taken. Returns the terms, the count of further periods it took and how far the
    taken period moved.
    """
    try:
        data = measure.read_wrdata(os.path.join(folder, name + ".dat"), ["v(ck)", "v(stf)", "v(scf)"])
    except ValueError as error:
        raise BlockRunError(str(error)) from None
    time = data["time"]
    pad = data["v(stf)"] - data["v(scf)"]
    live = np.flatnonzero(np.abs(pad) > STROBE_LIVE)
    if live.size == 0:
        raise NoStrobePeriod("the strobe never reaches the far-end pads")
    rising = measure.edges(time, pad, 0.0, rising=True)
    rising = rising[rising > time[live[0]]]
    if rising.size < 3 + further:
        raise NoStrobePeriod("the transmit pair gave %d strobe crossings at the far end" % rising.size)

    # Take the first period that repeats the one before it
    first = rising.size - 2 - further
    for index in range(first, rising.size - 1):
        grid = rising[index] - UI / 2 + PERIOD * np.arange(REPLAY_SAMPLES) / REPLAY_SAMPLES
        waves = {}
        moved = {}
        for net in ("stf", "scf"):
            waves[net] = np.interp(grid, time, data["v(%s)" % net])
            moved[net] = float(np.max(np.abs(waves[net] - np.interp(grid - PERIOD, time, data["v(%s)" % net]))))
        if max(moved.values()) <= REPLAY_TOLERANCE:
            break
    else:
        net = max(moved, key=moved.get)
        raise StrobeMoving("the far-end strobe on %s moves by %.1f mV from one period to the next%s"
                           % (net, moved[net] * 1e3, " after %d further periods" % further if further else ""))

    terms = {}
    for net, wave in waves.items():
        spectrum = np.fft.rfft(wave) / REPLAY_SAMPLES
        terms[net] = [(float(spectrum[0].real), 0.0)] + \
            [(float(2 * spectrum[k].real), float(-2 * spectrum[k].imag)) for k in range(1, REPLAY_HARMONICS + 1)]
    return terms, index - first, max(moved.values())


def replay_sources(deck, terms, cycles):
    """Behavioural sources at the far-end pads that repeat the settled period, parked in its low phase."""
    stop = STROBE_START + cycles * PERIOD
    omega = 2 * np.pi / PERIOD
    for net, series in terms.items():
        park = sum(cosine for cosine, _ in series)
        parts = ["%.6g" % series[0][0]]
        for k, (cosine, sine) in enumerate(series[1:], 1):
            phase = "%.10g*(time-%.6g)" % (k * omega, STROBE_START)
            parts.append("%+.6g*cos(%s)%+.6g*sin(%s)" % (cosine, phase, sine, phase))
        lines = ["b_%s %s 0 v=(time>=%.6g&&time<%.6g)?(%s" % (net, net, STROBE_START, stop, parts[0])]
        lines += ["+ %s" % part for part in parts[1:]]
        lines.append("+ ):%.6g" % park)
        deck.add(*lines)


# Strobe path, pad to ckr

def strobe_points(swing, invert, cycles, pulses=(), edge=STROBE_EDGE):
    """Differential strobe from a parked start: a few cycles, or single pulses of each width."""
    low, high = (swing, 0.0) if invert else (0.0, swing)
    points = [(0.0, low)]
    edges = []
    for cycle in range(cycles):
        start = STROBE_START + cycle * PERIOD
        edges += [(start, high), (start + PERIOD / 2, low)]
    start = STROBE_START
    for width in pulses:
        edges += [(start, high), (start + width, low)]
        start += PULSE_GAP
    level = low
    for when, value in edges:
        points += [(when - edge / 2, level), (when + edge / 2, value)]
        level = value
    return points


def dly_deck(env, folder, kind, terms=None, codes=DLY_CODES):
    """Far-end strobe pads, strobe receiver, one whole dqsdly and its loads.

    kind "sweep" steps through codes with the settled far-end strobe of the transmit pair (terms from
    far_end_strobe) and writes dlyCC.dat; kind "pulses" sends single pulses at code PULSE_CODE.
    """
    deck = Deck("* strobe path from the far-end pads to ckr, %s" % kind, env, ("slice/strobe.spice",))
    deck.add(".option num_threads=1 klu")
    deck.add("vdd vdd 0 {vdd}", "vdd_pad vdd_pad 0 {vdd}", "vdd_load vdd_load 0 {vdd}", "vdd_amp vdd_amp 0 {vdd}")

    if kind == "pulses":
        # Drive the far-end pads straight from the bench source
        # Through the lossy channel a single pulse from the parked level hardly crosses zero, so
        # the pulse widths are set at the far-end pads, with the swing of a terminated line.
        for net, invert in (("stf", False), ("scf", True)):
            pwl = " ".join("%.6g %.6g" % point for point in strobe_points(PULSE_SWING, invert, 0, PULSE_WIDTHS,
                                                                          PULSE_EDGE))
            deck.add("v_%s %s_src 0 pwl(%s)" % (net, net, pwl), "r_%s %s_src %s 50" % (net, net, net))
    else:
        # Repeat the transmit pair's settled strobe at the far-end pads
        # The far end of the strobe lines is open, so the pads swing about twice what the line
        # carries. An ideal 0.9 V source behind 50 ohm gave half that swing at a lower common
        # mode, and dqsamp put ckr 90 ps early at ss_cold (dly 14).
        if terms is None:
            raise BlockRunError("the strobe delay sweep needs the far-end strobe of the transmit pair")
        replay_sources(deck, terms, STROBE_CYCLES)
    deck.add("xsrx stf scf dqs vdd_load vdd_amp 0 strobe_rx")

    # Measured line with its clock loads, both slicers and the demux
    code = PULSE_CODE if kind == "pulses" else 0
    for bit in range(6):
        deck.add(".param bit%d=%d" % (bit, (code >> bit) & 1), "v_dly%d dly%d_src 0 {vdd*bit%d}" % (bit, bit, bit),
                 "r_dly%d dly%d_src dly%d 1k" % (bit, bit, bit))
    deck.add(DQSDLY,
             "v_in in_src 0 {vdd/4}", "r_in in_src in 25", "v_vr vr 0 {vdd/4+0.05}", "v_cal cal 0 0",
             "xsr in vr vr cal ckr q0 vdd 0 slicer", "xsf in vr vr cal ckf q1 vdd 0 slicer",
             "cw_q0 q0 0 4f", "cw_q1 q1 0 4f", "v_rrst rrst 0 0",
             "xdmx q0 q1 ckr ckf rrst rq0 rq1 rq2 rq3 rck vdd 0 demux")
    for net in ("rq0", "rq1", "rq2", "rq3", "rck"):
        deck.add("cl_%s %s 0 10f" % (net, net))

    probes = "v(stf) v(scf) v(ckr) v(ckf)"
    deck.add(".save %s" % probes)
    tail = STROBE_START + STROBE_CYCLES * PERIOD + SWEEP_TAIL
    lines = []
    if kind == "pulses":
        lines += ["tran 5p %g 0 %g" % (STROBE_START + len(PULSE_WIDTHS) * PULSE_GAP + SWEEP_TAIL, T_MAX),
                  "wrdata %s %s" % (os.path.join(folder, "pulses.dat"), probes)]
    else:
        for code in codes:
            lines += ['echo "DLY %d"' % code]
            lines += ["alterparam bit%d=%d" % (bit, (code >> bit) & 1) for bit in range(6)]
            lines += ["reset", "tran 5p %g 0 %g" % (tail, T_MAX),
                      "wrdata %s %s" % (os.path.join(folder, "dly%02d.dat" % code), probes), "destroy all"]
    deck.control(*lines)
    return deck


def strobe_edges(folder, name, vdd):
    try:
        data = measure.read_wrdata(os.path.join(folder, name), ["v(stf)", "v(scf)", "v(ckr)", "v(ckf)"])
    except ValueError as error:
        raise BlockRunError(str(error)) from None
    time = data["time"]
    pad = data["v(stf)"] - data["v(scf)"]
    return {"stop": float(time[-1]), "pad_rise": measure.edges(time, pad, 0.0, rising=True),
            "pad_fall": measure.edges(time, pad, 0.0, rising=False),
            "ckr_rise": measure.edges(time, data["v(ckr)"], vdd / 2, rising=True),
            "ckr_fall": measure.edges(time, data["v(ckr)"], vdd / 2, rising=False),
            "ckf_rise": measure.edges(time, data["v(ckf)"], vdd / 2, rising=True)}


def code_timing(code, edges):
    """Pad-to-ckr delay and ckf skew at one code, or None when the line loses the strobe there.

    The last edges are paired, because the parked strobe makes them unambiguous. The first pulse
    after the park is narrowed by the channel and a long line may drop it, so one missing ckr
    edge still passes. Fewer ckr edges, or no ckf edge after the last one, loses the strobe.
    """
    if edges["pad_rise"].size != STROBE_CYCLES:
        raise BlockRunError("code %d: the far-end pads gave %d strobe edges for %d cycles"
                            % (code, edges["pad_rise"].size, STROBE_CYCLES))
    if edges["ckr_rise"].size > STROBE_CYCLES:
        raise BlockRunError("code %d: %d ckr edges for %d strobe edges"
                            % (code, edges["ckr_rise"].size, STROBE_CYCLES))
    if edges["ckr_rise"].size < STROBE_CYCLES - 1:
        return None

    # A last pulse still inside the line would leave out its ckr edge, so the run must go on
    # well past the last ckr edge seen.
    if edges["stop"] - edges["ckr_rise"][-1] < QUIET_END:
        raise BlockRunError("code %d: the run ends %.0f ps after the last ckr edge"
                            % (code, (edges["stop"] - edges["ckr_rise"][-1]) * 1e12))
    after = edges["ckf_rise"][edges["ckf_rise"] > edges["ckr_rise"][-1]]
    if after.size == 0:
        return None
    return float(edges["ckr_rise"][-1] - edges["pad_rise"][-1]), float(after[0] - edges["ckr_rise"][-1] - PERIOD / 2)


def dly_timing(folder, vdd, codes):
    """code_timing at every simulated code, read from dlyCC.dat."""
    return {code: code_timing(code, strobe_edges(folder, "dly%02d.dat" % code, vdd)) for code in codes}


def dly_figures(timing):
    """Delay table, pass flags and ckf skew of the line from the codes simulated so far.

    timing maps each simulated code to code_timing's result. Returns the table of 64 delays, 64
    flags that are 1 where the strobe passes, the codes still undecided, the mean ckf skew over
    the passing codes (None when none passes) and the bit weights' miss at the passing code with
    the most bits set (None when no such code was simulated). A miss beyond SUPERPOSITION_TOLERANCE
    raises WeightsMiss until every code has been simulated; then each passing code keeps its own
    delay, and only the lost codes take the bit weights.
    """
    missing = [code for code in DLY_CODES if code not in timing]
    if missing:
        raise BlockRunError("no strobe run at code %s" % ", ".join(str(code) for code in missing))
    delays = {code: value[0] for code, value in timing.items() if value is not None}
    if 0 not in delays:
        return [0.0] * 64, [0] * 64, [], None, None

    # Weigh each bit
    # A bit whose own code loses the strobe takes twice the weight of the bit below, because the
    # line's loads are binary-weighted.
    weights = []
    for bit in range(6):
        if (1 << bit) in delays:
            weights.append(delays[1 << bit] - delays[0])
        else:
            weights.append(2 * weights[-1] if weights else 0.0)
    table = [delays[0] + sum(weights[bit] for bit in range(6) if (code >> bit) & 1) for code in range(64)]

    # Spread the miss at the fullest passing code over its set bits
    error = None
    every = all(code in timing for code in range(64))
    fullest = max(delays, key=lambda code: (bin(code).count("1"), code))
    if bin(fullest).count("1") > 1:
        error = delays[fullest] - table[fullest]
        if abs(error) <= SUPERPOSITION_TOLERANCE:
            per_bit = error / bin(fullest).count("1")
            table = [value + per_bit * bin(code).count("1") for code, value in enumerate(table)]
        elif not every:
            raise WeightsMiss("the bit weights miss code %d by %.1f ps" % (fullest, error * 1e12))
    if every:
        table = [delays.get(code, value) for code, value in enumerate(table)]

    # Sort the codes by delay
    # Every stage loads its node more at a longer delay and passes a shorter pulse, so a code
    # passes when a simulated code of longer delay passed, and loses the strobe when one of
    # shorter delay lost it. Codes between the two are undecided.
    lost = [table[code] for code, value in timing.items() if value is None]
    shortest_lost = min(lost) if lost else np.inf
    longest_pass = max((table[code] for code in delays if table[code] < shortest_lost), default=-np.inf)
    passes, undecided = [], []
    for code in range(64):
        if code in timing:
            passes.append(int(timing[code] is not None))
        elif table[code] <= longest_pass:
            passes.append(1)
        elif table[code] >= shortest_lost:
            passes.append(0)
        else:
            passes.append(0)
            undecided.append(code)
    passing = [table[code] for code in range(64) if passes[code]]
    if any(later <= earlier for earlier, later in zip(passing, passing[1:])):
        raise BlockRunError("the strobe delay is not monotonic over the passing codes")
    skew = float(np.mean([value[1] for value in timing.values() if value is not None]))
    return table, passes, sorted(undecided, key=lambda code: table[code]), skew, error


def probe_codes(table, undecided, count):
    """Up to count undecided codes spread evenly in delay between the last pass and the first loss."""
    if len(undecided) <= count:
        return list(undecided)
    picks = np.linspace(0, len(undecided) - 1, count + 2)[1:-1]
    return sorted({undecided[int(round(pick))] for pick in picks}, key=lambda code: table[code])


def min_pulse_figure(folder, vdd):
    """Shortest single strobe pulse, measured at the far-end pads, that still gives a ckr pulse."""
    edges = strobe_edges(folder, "pulses.dat", vdd)
    start = STROBE_START - PULSE_GAP / 2
    widths = []
    for index in range(len(PULSE_WIDTHS)):
        low = start + index * PULSE_GAP
        high = low + PULSE_GAP
        rise = edges["pad_rise"][(edges["pad_rise"] > low) & (edges["pad_rise"] < high)]
        fall = edges["pad_fall"][(edges["pad_fall"] > low) & (edges["pad_fall"] < high)]
        widths.append(float(fall[0] - rise[0]) if rise.size == 1 and fall.size == 1 else None)

    # Count output pulses, because the line's delay moves each one into a later window
    count = int(np.sum(edges["ckr_rise"] > start))
    last_start = STROBE_START + (len(PULSE_WIDTHS) - 1) * PULSE_GAP
    if count and (edges["ckr_rise"][-1] < last_start or edges["stop"] - edges["ckr_rise"][-1] < QUIET_END):
        raise BlockRunError("the widest strobe pulse gave no ckr edge inside the run")
    if count == len(PULSE_WIDTHS):
        raise BlockRunError("the narrowest strobe pulse passed, so the search range is too narrow")
    if count == 0:
        raise BlockRunError("no single strobe pulse passed the path")
    first = len(PULSE_WIDTHS) - count
    if widths[first] is None:
        raise BlockRunError("the pad pulse of %.0f ps was not found" % (PULSE_WIDTHS[first] * 1e12))
    return widths[first]
