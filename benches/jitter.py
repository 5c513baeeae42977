# Transmitter jitter measurement
import math

import numpy as np

import measure


def crossings(time, wave, threshold, t_start, t_stop=math.inf):
    """Return the crossing times from t_start to t_stop and their directions (1 rising, 0 falling).

    Crossings must alternate in direction, because a wave that crosses twice the same
    way has lost samples or was garbled.
    """
    time, wave = measure._waveform(time, wave)
    t_start = measure._number(t_start, "t_start")
    if t_stop != math.inf:
        t_stop = measure._number(t_stop, "t_stop")
    rising = measure.edges(time, wave, threshold, rising=True)
    falling = measure.edges(time, wave, threshold, rising=False)
    times = np.concatenate([rising, falling])
    directions = np.concatenate([np.ones(rising.size, int), np.zeros(falling.size, int)])
    order = np.argsort(times, kind="stable")
    times, directions = times[order], directions[order]
    keep = (times > t_start) & (times < t_stop)
    times, directions = times[keep], directions[keep]
    if times.size and np.any(directions[1:] == directions[:-1]):
        raise ValueError("crossings do not alternate between rising and falling")
    return times, directions


def transmit_jitter(time, wave, threshold, ui, bits, t_launch, t_start, t_stop=math.inf, min_bits=127):
    """Measure the crossings of an NRZ wave against the ideal bit grid.

    bits is the sequence sent, bit 0 launched at t_launch, and every crossing from t_start
    to t_stop is matched to a transition of bits. A source that repeats its last word
    after the sequence ends needs t_stop at or before the end of the sequence. Each
    crossing time less its slot on the grid is its offset, and the grid phase is the mean
    offset. Of the alignments that match every crossing, the one with the least
    non-negative lag behind t_launch is taken, so lags up to half the sequence's repeat
    are told apart.

    The offsets are fitted as phase + h * (edge starts an odd bit) + s * (edge is rising)
    with both terms centred, so the even and odd widths (ui + h and ui - h) and the rise and
    fall offsets (their difference is s) are kept apart when rising edges favour one parity.
    Returns dj_s (peak-to-peak offset), dj_ui, even_ui_s, odd_ui_s, rise_offset_s,
    fall_offset_s, lag_s (mean crossing after its launch), crossings and bits (slots spanned).
    """
    ui = measure._number(ui, "ui")
    if ui <= 0:
        raise ValueError("ui must be positive")
    bits = measure._bits(bits, "bits", 2)
    t_launch = measure._number(t_launch, "t_launch")
    min_bits = measure._integer(min_bits, "min_bits", 2)
    times, directions = crossings(time, wave, threshold, t_start, t_stop)
    if times.size < 4:
        raise ValueError("%d crossings after t_start, at least 4 needed" % times.size)

    # Put each crossing in its slot from the first one
    slots = np.rint((times - times[0]) / ui).astype(int)
    if np.any(np.diff(slots) <= 0):
        raise ValueError("two crossings fall in one bit slot")
    span = int(slots[-1]) + 1
    if span < min_bits:
        raise ValueError("crossings span %d bits, at least %d needed" % (span, min_bits))

    # Match the slots to the transitions of the bits sent
    changes = np.concatenate([[False], bits[1:] != bits[:-1]])
    matches = []
    for shift in range(1, bits.size - span + 1):
        window = changes[shift:shift + span]
        if np.count_nonzero(window) != times.size or not np.all(window[slots]):
            continue
        if np.all(bits[shift + slots] == directions):
            matches.append(shift)
    if not matches:
        raise ValueError("the crossings match no stretch of the bits sent")
    lags = [(times[0] - (t_launch + shift * ui), shift) for shift in matches]
    lags = [pair for pair in lags if pair[0] >= -ui / 2]
    if not lags:
        raise ValueError("every match puts the crossings ahead of their launch")
    lag, shift = min(lags)

    # Fit the phase, the even and odd term and the rise and fall term
    offsets = times - times[0] - slots * ui
    odd = ((shift + slots) % 2).astype(float)
    rise = directions.astype(float)
    if odd.min() == odd.max() or rise.min() == rise.max():
        raise ValueError("the crossings lack an even or odd start, or a rising or falling edge")
    design = np.column_stack([np.ones(times.size), odd - odd.mean(), rise - rise.mean()])
    (phase, half, skew), *_ = np.linalg.lstsq(design, offsets, rcond=None)
    spread = float(offsets.max() - offsets.min())
    return dict(dj_s=spread, dj_ui=spread / ui,
                even_ui_s=float(ui + half), odd_ui_s=float(ui - half),
                rise_offset_s=float(skew * (1 - rise.mean())), fall_offset_s=float(-skew * rise.mean()),
                lag_s=float(lag + phase), crossings=int(times.size), bits=span)


def time_constant(time, wave, low, high, t_start):
    """Return the slowest 20-80% edge after t_start divided by ln 4, with each direction.

    Only full swings count, so a glitch that stops short of 80% is not an edge. A node
    that never swings fully both ways fails.
    """
    time, wave = measure._waveform(time, wave)
    low = measure._number(low, "low")
    high = measure._number(high, "high")
    if high <= low:
        raise ValueError("high must be above low")
    t_start = measure._number(t_start, "t_start")
    keep = time >= t_start
    if np.count_nonzero(keep) < 2:
        raise ValueError("no samples after t_start")
    time, wave = time[keep], wave[keep]
    lower = low + 0.2 * (high - low)
    upper = low + 0.8 * (high - low)

    # Pair each far crossing with the last near crossing before it
    def slowest(starts, ends, opposite):
        worst = 0.0
        for end in ends:
            before = starts[starts < end]
            if before.size == 0:
                continue
            if np.any((opposite > before[-1]) & (opposite < end)):
                continue
            worst = max(worst, end - before[-1])
        return worst

    up_lower = measure.edges(time, wave, lower, True)
    up_upper = measure.edges(time, wave, upper, True)
    down_upper = measure.edges(time, wave, upper, False)
    down_lower = measure.edges(time, wave, lower, False)
    rise = slowest(up_lower, up_upper, np.concatenate([down_upper, down_lower]))
    fall = slowest(down_upper, down_lower, np.concatenate([up_upper, up_lower]))
    if rise == 0.0 or fall == 0.0:
        raise ValueError("the node does not swing from 20%% to 80%% both ways after %g s" % t_start)
    scale = math.log(4)
    return dict(tau_s=max(rise, fall) / scale, rise_tau_s=rise / scale, fall_tau_s=fall / scale)


# Retimer and mux timing

def _stream(time, wave, threshold, t_start, t_stop, min_edges):
    min_edges = measure._integer(min_edges, "min_edges", 2)
    times, directions = crossings(time, wave, threshold, t_start, t_stop)
    if times.size < min_edges:
        raise ValueError("%d crossings from t_start to t_stop, at least %d needed" % (times.size, min_edges))
    return times, directions


def _clock(time, wave, threshold, rising):
    found = measure.edges(time, wave, threshold, rising)
    if found.size == 0:
        raise ValueError("the clock has no %s edge" % ("rising" if rising else "falling"))
    return found


def _last_before(times, edges, what):
    # Each crossing takes the last edge before it, and no two crossings may share one
    index = np.searchsorted(edges, times, side="left") - 1
    if np.any(index < 0):
        raise ValueError("a crossing at %g s has no %s before it" % (times[np.argmax(index < 0)], what))
    if np.any(np.diff(index) == 0):
        raise ValueError("two crossings follow one %s" % what)
    return edges[index]


def _first_after(times, edges, what):
    index = np.searchsorted(edges, times, side="right")
    if np.any(index >= edges.size):
        raise ValueError("no %s follows the edge at %g s" % (what, times[np.argmax(index >= edges.size)]))
    return edges[index]


def _summary(values, directions, worst):
    rising, falling = values[directions == 1], values[directions == 0]
    if rising.size == 0 or falling.size == 0:
        raise ValueError("the output lacks a rising or a falling crossing")
    return dict(worst_s=float(worst(values)), rise_s=float(worst(rising)), fall_s=float(worst(falling)),
                edges=int(values.size))


def flop_delay(time, output, clock, threshold, t_start, t_stop=math.inf, min_edges=4):
    """Return the clock-to-output delay of a flop on the rising clock.

    Each output crossing from t_start to t_stop is timed from the last rising clock edge
    before it. worst_s is the longest, and rise_s and fall_s the longest of each output direction.
    """
    times, directions = _stream(time, output, threshold, t_start, t_stop, min_edges)
    captures = _last_before(times, _clock(time, clock, threshold, True), "rising clock edge")
    return _summary(times - captures, directions, np.max)


def latch_delay(time, output, clock, launch, threshold, t_start, t_stop=math.inf, min_edges=4):
    """Return the delay from launch to the output of a latch transparent while the clock is low.

    Each output crossing from t_start to t_stop belongs to the last falling clock edge before
    it, which opened the latch, and is timed from the last rising launch edge before that
    opening. worst_s is the longest, and rise_s and fall_s the longest of each output direction.
    """
    times, directions = _stream(time, output, threshold, t_start, t_stop, min_edges)
    opens = _last_before(times, _clock(time, clock, threshold, False), "falling clock edge")
    launches = _last_before(opens, _clock(time, launch, threshold, True), "rising launch edge")
    return _summary(times - launches, directions, np.max)


def data_lead(time, output, clock, clock_b, threshold, t_start, t_stop=math.inf, high=True, min_edges=4):
    """Return how long each crossing of a mux input settles before the mux selects it.

    With high true the mux passes the input while clock is high: the input may change
    after the falling clock edge that ends its selection, and is selected at the next
    rising clock edge or falling clock_b edge, whichever comes first. With high false
    the edges swap. A crossing after its select edge has a negative lead. worst_s is the
    shortest lead, and rise_s and fall_s the shortest of each input direction.
    """
    times, directions = _stream(time, output, threshold, t_start, t_stop, min_edges)
    ends = _last_before(times, _clock(time, clock, threshold, not high), "deselecting clock edge")
    select = _first_after(ends, _clock(time, clock, threshold, high), "select edge of clock")
    select_b = _first_after(ends, _clock(time, clock_b, threshold, not high), "select edge of clock_b")

    # Refuse clocks that are not complementary, such as clock_b given as clock
    if np.any(np.abs(select - select_b) > (select - ends) / 2):
        raise ValueError("clock and clock_b select more than a quarter period apart")
    return _summary(np.minimum(select, select_b) - times, directions, np.min)


def retimer_window(time, data, clock, threshold, t_start, t_stop=math.inf, min_edges=4):
    """Return the setup and hold of a retimer's input against the rising clock edge that closes it.

    Each data crossing from t_start to t_stop holds from the last closing edge before it and
    sets up for the first closing edge after it. setup_s and hold_s are the shortest of each,
    and the rise and fall entries the shortest of each data direction.
    """
    times, directions = _stream(time, data, threshold, t_start, t_stop, min_edges)
    closing = _clock(time, clock, threshold, True)

    # Find the closing edges on either side of each crossing
    before = np.searchsorted(closing, times, side="left") - 1
    if np.any(before < 0):
        raise ValueError("a data crossing at %g s has no closing edge before it" % times[np.argmax(before < 0)])
    after = before + 1
    if np.any(after >= closing.size):
        raise ValueError("no closing edge follows the data crossing at %g s"
                         % times[np.argmax(after >= closing.size)])

    setup = _summary(closing[after] - times, directions, np.min)
    hold = _summary(times - closing[before], directions, np.min)
    return dict(setup_s=setup["worst_s"], hold_s=hold["worst_s"],
                setup_rise_s=setup["rise_s"], setup_fall_s=setup["fall_s"],
                hold_rise_s=hold["rise_s"], hold_fall_s=hold["fall_s"], edges=setup["edges"])


def pair_offset(time, clock, clock_b, threshold, t_start, t_stop=math.inf, min_edges=4):
    """Mean time by which clock_b crosses after clock, for each edge of clock, in seconds.

    Each edge of clock pairs with the opposite edge of clock_b nearest to it, which must
    lie within a quarter of the clock's mean period.
    """
    times, directions = _stream(time, clock, threshold, t_start, t_stop, min_edges)
    period = 2 * float(np.mean(np.diff(times)))
    found = {}
    for direction, name in ((1, "rise_s"), (0, "fall_s")):
        edges = _clock(time, clock_b, threshold, rising=direction == 0)
        own = times[directions == direction]
        nearest = edges[np.clip(np.searchsorted(edges, own), 1, edges.size - 1) - 1]
        later = edges[np.clip(np.searchsorted(edges, own), 0, edges.size - 1)]
        pick = np.where(np.abs(later - own) < np.abs(nearest - own), later, nearest)
        if own.size == 0 or np.any(np.abs(pick - own) > period / 4):
            raise ValueError("an edge of the clock has no opposite edge of its complement nearby")
        found[name] = float(np.mean(pick - own))
    return found
