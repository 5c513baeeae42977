# Bench measurements
import math
import numbers
import os
import warnings

import numpy as np

PRBS_TAPS = {7: 6, 15: 14, 31: 28}


def _vector(values, name, minimum=1):
    if values is None:
        raise ValueError("%s is missing" % name)
    if isinstance(values, (str, bytes)):
        raise ValueError("%s is text, not numbers" % name)
    if isinstance(values, np.ndarray) and values.dtype.kind in "iuf":
        array = values.astype(float)
    else:
        try:
            items = list(values)
        except TypeError:
            raise ValueError("%s is not a sequence" % name) from None
        for item in items:
            if isinstance(item, bool) or not isinstance(item, (numbers.Real, np.number)):
                raise ValueError("%s holds a non-number (%r)" % (name, item))
        array = np.asarray(items, dtype=float)
    if array.ndim != 1:
        raise ValueError("%s is not one-dimensional" % name)
    if array.size == 0:
        raise ValueError("%s is empty" % name)
    if array.size < minimum:
        raise ValueError("%s has %d values, at least %d needed" % (name, array.size, minimum))
    if not np.all(np.isfinite(array)):
        raise ValueError("%s holds a non-finite value" % name)
    return array


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (numbers.Real, np.number)):
        raise ValueError("%s is not a number (%r)" % (name, value))
    value = float(value)
    if not math.isfinite(value):
        raise ValueError("%s is not finite" % name)
    return value


def _integer(value, name, minimum):
    if isinstance(value, bool) or not isinstance(value, (numbers.Integral, np.integer)):
        raise ValueError("%s is not an integer (%r)" % (name, value))
    if value < minimum:
        raise ValueError("%s is %d, at least %d needed" % (name, value, minimum))
    return int(value)


def _bits(values, name, minimum=1):
    if isinstance(values, np.ndarray) and values.dtype.kind == "b":
        values = values.astype(int)
    array = _vector(values, name, minimum)
    if np.any((array != 0) & (array != 1)):
        raise ValueError("%s holds a value that is not 0 or 1" % name)
    return array.astype(int)


def _waveform(time, wave):
    time = _vector(time, "time", 2)
    wave = _vector(wave, "wave", 2)
    if time.size != wave.size:
        raise ValueError("time has %d points but wave has %d" % (time.size, wave.size))
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not increasing")
    return time, wave


def delay_line(codes, delays_ps):
    """Summarise a delay line swept over consecutive codes, in any order.

    Returns range_ps, max_step_ps, min_step_ps and monotonic (1 when every step rises).
    """
    codes = _vector(codes, "codes", 2)
    delays = _vector(delays_ps, "delays_ps", 2)
    if codes.size != delays.size:
        raise ValueError("%d codes but %d delays" % (codes.size, delays.size))
    if np.any(codes != np.round(codes)):
        raise ValueError("codes must be integers")

    # Sort by code
    order = np.argsort(codes, kind="stable")
    codes = codes[order]
    delays = delays[order]
    gaps = np.diff(codes)
    if np.any(gaps == 0):
        raise ValueError("code %d appears twice" % codes[1:][gaps == 0][0])
    if np.any(gaps != 1):
        raise ValueError("codes are not consecutive (gap after code %d)" % codes[:-1][gaps != 1][0])

    steps = np.diff(delays)
    return dict(range_ps=float(delays[-1] - delays[0]),
                max_step_ps=float(steps.max()),
                min_step_ps=float(steps.min()),
                monotonic=int(np.all(steps > 0)))


def prbs(order, count, seed=1):
    """Return count bits of PRBS7, PRBS15 or PRBS31 from a Fibonacci LFSR.

    The seed is the nonzero initial state, and each output bit is the feedback bit.
    """
    if isinstance(order, bool) or order not in PRBS_TAPS:
        raise ValueError("PRBS order %r is not one of %s" % (order, sorted(PRBS_TAPS)))
    count = _integer(count, "count", 1)
    seed = _integer(seed, "seed", 1)
    if seed >= 1 << order:
        raise ValueError("seed %d does not fit in %d bits" % (seed, order))

    # Shift the new bit in at the bottom
    # Bit j of the state holds the output from j + 1 steps back, which gives b[k] = b[k-n] ^ b[k-m].
    tap = PRBS_TAPS[order]
    mask = (1 << order) - 1
    state = seed
    bits = []
    for _ in range(count):
        new = ((state >> (order - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | new) & mask
        bits.append(new)
    return bits


def read_wrdata(path, names):
    """Read a wrdata table written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by the requested names, plus "time".
    Names are matched exactly first and then regardless of case.
    """
    if isinstance(names, str):
        names = [names]
    if path is None or not os.path.isfile(path):
        raise ValueError("wrdata file %r is missing" % (path,))

    # Find the header line
    header = None
    with open(path) as handle:
        for skipped, line in enumerate(handle, 1):
            if line.split():
                header = line.split()
                break
    if header is None:
        raise ValueError("%s is empty" % path)
    if header[0].lower() != "time":
        raise ValueError("%s does not start with a time column (found %r)" % (path, header[0]))

    # Match the requested vectors
    columns = {}
    for name in names:
        if not isinstance(name, str) or not name:
            raise ValueError("vector name %r is not a name" % (name,))
        matches = [index for index, title in enumerate(header) if title == name]
        if not matches:
            matches = [index for index, title in enumerate(header) if title.lower() == name.lower()]
        if not matches:
            raise ValueError("%s has no vector %s (has %s)" % (path, name, " ".join(header[1:])))
        if len(matches) > 1:
            raise ValueError("%s has vector %s more than once" % (path, name))
        columns[name] = matches[0]

    # Parse the rows
    # loadtxt is fast but vague, so a failure is read again line by line to name the bad line.
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            table = np.loadtxt(path, skiprows=skipped, comments=None, ndmin=2)
    except ValueError:
        _diagnose(path, skipped, len(header))
        raise ValueError("%s cannot be parsed" % path) from None
    if table.shape[0] < 2:
        raise ValueError("%s has %d data rows, at least 2 needed" % (path, table.shape[0]))
    if table.shape[1] != len(header):
        raise ValueError("%s has %d columns, %d expected" % (path, table.shape[1], len(header)))
    if not np.all(np.isfinite(table)):
        raise ValueError("%s holds a non-finite value" % path)
    steps = np.diff(table[:, 0])
    if np.any(steps <= 0):
        row = int(np.flatnonzero(steps <= 0)[0])
        if steps[row] == 0:
            raise ValueError("%s: time is not increasing, data rows %d and %d both read %.9g s, so the "
                             "table was written with too few digits (set numdgt)"
                             % (path, row + 1, row + 2, table[row, 0]))
        raise ValueError("%s: time is not increasing, it goes back after data row %d" % (path, row + 1))

    result = {name: table[:, index].copy() for name, index in columns.items()}
    result["time"] = table[:, 0].copy()
    return result


def _diagnose(path, skipped, width):
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if number <= skipped or not fields:
                continue
            if len(fields) != width:
                raise ValueError("%s line %d has %d columns, %d expected"
                                 % (path, number, len(fields), width))
            try:
                [float(field) for field in fields]
            except ValueError:
                raise ValueError("%s line %d holds a non-number" % (path, number)) from None


def sample(time, wave, instants, threshold):
    """Return the bits (wave > threshold) at the instants, interpolating linearly."""
    time, wave = _waveform(time, wave)
    instants = _vector(instants, "instants")
    threshold = _number(threshold, "threshold")
    outside = (instants < time[0]) | (instants > time[-1])
    if np.any(outside):
        raise ValueError("instant %g s is outside the waveform (%g to %g s)"
                         % (instants[outside][0], time[0], time[-1]))
    values = np.interp(instants, time, wave)
    return [int(value > threshold) for value in values]


def edges(time, wave, threshold, rising=True):
    """Return the interpolated times at which the wave crosses the threshold in one direction."""
    time, wave = _waveform(time, wave)
    threshold = _number(threshold, "threshold")

    # Find sample pairs that straddle the threshold
    above = wave > threshold
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    # Interpolate each crossing
    fraction = (threshold - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def align(sent, received, max_shift):
    """Find the latency in bits that best matches received to sent.

    received[i] is compared with sent[i - shift] for shift 0 to max_shift. The shift with the
    lowest error rate wins, ties going to the longer overlap and then the smaller shift.
    Returns shift, bits (the count compared) and errors.
    """
    sent = _bits(sent, "sent")
    received = _bits(received, "received")
    max_shift = _integer(max_shift, "max_shift", 0)

    # Score every shift with enough overlap
    best = None
    for shift in range(max_shift + 1):
        stop = min(received.size, sent.size + shift)
        count = stop - shift
        if count < 16:
            continue
        errors = int(np.count_nonzero(received[shift:stop] != sent[:count]))
        key = (errors / count, -count, shift)
        if best is None or key < best[0]:
            best = (key, dict(shift=shift, bits=count, errors=errors))
    if best is None:
        raise ValueError("no shift up to %d leaves 16 bits of overlap (%d sent, %d received)"
                         % (max_shift, sent.size, received.size))
    return best[1]


def _runs(flags):
    runs = []
    start = None
    for index, flag in enumerate(flags):
        if flag and start is None:
            start = index
        if not flag and start is not None:
            runs.append((start, index - 1))
            start = None
    if start is not None:
        runs.append((start, len(flags) - 1))
    return runs


def eye(time, wave, ui, bits, t_first, vref, settle_ui=20, phases=100, max_delay_ui=16):
    """Measure the inner eye of an NRZ wave whose bit n starts near t_first + n * ui.

    The extra delay of the wave is searched in steps of ui / phases from -1 to max_delay_ui UI.
    delay_s is the delay at which the eye opening at vref is centred in the folding window, so
    bit n is read in [t_first + delay_s + n * ui, t_first + delay_s + (n + 1) * ui).
    best_phase_ui is the tallest phase measured from the start of that window. height is the
    lowest one less the highest zero there, in volts, and width_ui is the open run at vref
    through that phase. A closed eye gives a negative height and a width of 0.
    """
    time, wave = _waveform(time, wave)
    ui = _number(ui, "ui")
    if ui <= 0:
        raise ValueError("ui must be positive")
    bits = _bits(bits, "bits")
    t_first = _number(t_first, "t_first")
    vref = _number(vref, "vref")
    settle_ui = _integer(settle_ui, "settle_ui", 0)
    phases = _integer(phases, "phases", 4)
    max_delay_ui = _integer(max_delay_ui, "max_delay_ui", 0)

    # Keep bits that the waveform covers at every trial delay
    shifts = np.arange(-1, max_delay_ui + 1)
    first = max(settle_ui, math.ceil((time[0] - t_first) / ui - shifts[0]))
    last = min(bits.size - 1, math.floor((time[-1] - t_first) / ui - shifts[-1] - 1))
    if last - first + 1 < 32:
        raise ValueError("%d bits remain after settling and the delay search, at least 32 needed"
                         % max(last - first + 1, 0))
    kept = bits[first:last + 1]
    ones = kept == 1
    if not np.any(ones) or np.all(ones):
        raise ValueError("bits after settling are all %d, so there is no eye" % kept[0])

    # Sample every UI slot at every phase
    slots = np.arange(first + shifts[0], last + shifts[-1] + 1)
    offsets = np.arange(phases) / phases
    grid = np.interp(t_first + (slots[:, None] + offsets[None, :]) * ui, time, wave)

    # Fold the bits at each trial delay
    high = np.empty((shifts.size, phases))
    low = np.empty((shifts.size, phases))
    for row, shift in enumerate(shifts):
        folded = grid[first + shift - slots[0]:last + shift - slots[0] + 1]
        high[row] = folded[ones].min(axis=0)
        low[row] = folded[~ones].max(axis=0)
    high = high.ravel()
    low = low.ravel()
    height = high - low
    margin = np.minimum(high - vref, vref - low)
    delays = shifts[0] + np.arange(height.size) / phases

    # Find the open run at vref through the tallest phase
    # When the tallest phase is shut at vref, the longest run within half a UI of it is taken.
    peak = int(np.argmax(height))
    reach = phases // 2
    runs = [run for run in _runs(margin > 0) if run[1] >= peak - reach and run[0] <= peak + reach]
    width = 0.0
    centre = float(peak)
    if runs:
        holding = [run for run in runs if run[0] <= peak <= run[1]]
        left, right = holding[0] if holding else max(runs, key=lambda run: run[1] - run[0])
        opening = float(left)
        closing = float(right)
        if left > 0 and margin[left - 1] <= 0:
            opening -= margin[left] / (margin[left] - margin[left - 1])
        if right < height.size - 1 and margin[right + 1] <= 0:
            closing += margin[right] / (margin[right] - margin[right + 1])
        width = min((closing - opening) / phases, 1.0)
        centre = (opening + closing) / 2

    # Take the tallest phase nearest the eye centre
    # Heights on a flat eye differ only by rounding, so ties within 1 uV go to the centre.
    tallest = np.flatnonzero(height >= height[peak] - 1e-6)
    best = int(tallest[np.argmin(np.abs(tallest - centre))])
    delay = delays[0] + centre / phases - 0.5
    return dict(height=float(height[best]),
                width_ui=float(width),
                best_phase_ui=float(delays[best] - delay),
                delay_s=float(delay * ui))


def energy_pj_bit(time, supplies, bit_rate, t_start, t_stop):
    """Return the energy delivered by the supplies from t_start to t_stop, in pJ per bit.

    supplies holds (voltage, current) pairs, the voltage an array or a number. The current is
    positive when it flows out of the supply's positive terminal into the circuit. An ngspice
    voltage source reports i(v) negative while it delivers power, so pass -i(v).
    """
    time = _vector(time, "time", 2)
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not increasing")
    bit_rate = _number(bit_rate, "bit_rate")
    t_start = _number(t_start, "t_start")
    t_stop = _number(t_stop, "t_stop")
    if bit_rate <= 0:
        raise ValueError("bit_rate must be positive")
    if not time[0] <= t_start < t_stop <= time[-1]:
        raise ValueError("interval %g to %g s is not inside the waveform (%g to %g s)"
                         % (t_start, t_stop, time[0], time[-1]))
    count = (t_stop - t_start) * bit_rate
    if count < 1 - 1e-9:
        raise ValueError("interval holds %.3g bits, at least 1 needed" % count)
    if supplies is None or isinstance(supplies, (str, bytes)) or not hasattr(supplies, "__len__"):
        raise ValueError("supplies is missing or not a list")
    if len(supplies) == 0:
        raise ValueError("supplies is empty")

    # Sum the power of every supply
    power = np.zeros(time.size)
    for number, pair in enumerate(supplies):
        if not hasattr(pair, "__len__") or len(pair) != 2:
            raise ValueError("supply %d is not a (voltage, current) pair" % number)
        voltage, current = pair
        current = _vector(current, "current of supply %d" % number)
        if isinstance(voltage, (numbers.Real, np.number)) and not isinstance(voltage, bool):
            voltage = np.full(time.size, _number(voltage, "voltage of supply %d" % number))
        else:
            voltage = _vector(voltage, "voltage of supply %d" % number)
        if voltage.size != time.size or current.size != time.size:
            raise ValueError("supply %d does not match the %d time points" % (number, time.size))
        power += voltage * current

    # Integrate over the interval
    inside = (time > t_start) & (time < t_stop)
    points = np.concatenate(([t_start], time[inside], [t_stop]))
    values = np.interp(points, time, power)
    energy = float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2)
    return energy / count * 1e12
