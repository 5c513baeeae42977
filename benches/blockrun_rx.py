# Receiver block runs
import slicer
from blockrun_deck import DONE, BlockRunError, Deck

CK_START = 1e-9
CK_EDGE = 50e-12
CK_LOAD = 30e-15
READ_AT = 1.5e-9
STOP = 1.6e-9
OFFSET_SPAN = 0.04
OFFSET_STEPS = 10
STEP_EDGE = 30e-12
STEP_SPAN = 0.25e-9
STEP_STEPS = 10
OVERDRIVES = (0.05, 0.01)
REFERENCE_K = 32

# Not measured by these runs
# Transient simulation here is noiseless and a mismatch run needs a sample per process, so the
# random offset, the input noise and the strobe path's random jitter are assumptions: 7.9 mV is the
# slicer's input pair (11 x 0.35 low-Vt, Pelgrom), 1 mV rms is the receiver's noise line and 2 ps
# rms is taken for the 3 to 5 ns of buffers from the far-end strobe pad to ckr.
SLICER_SIGMA_V = 7.9e-3
SLICER_NOISE_V = 1.0e-3
RJ_RMS_S = 2.0e-12


def rxref_deck(env):
    """rxref operating points at every vsel, then every trim0 at the slicer bench's vsel."""
    text, _ = slicer.rxref_decks(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["vdd"], "unused")
    if text.count(".endc") != 1:
        raise BlockRunError("the slicer bench's rxref deck has changed shape")
    return text.replace(".endc", 'echo "%s"\n.endc' % DONE)


def rxref_figures(log, vdd):
    rows = {"VSEL": {}, "TRIM": {}}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 5 and words[0] in rows:
            try:
                rows[words[0]][int(words[1])] = [float(word) for word in words[2:]]
            except ValueError:
                raise BlockRunError("garbled rxref line: %s" % line.strip()) from None
    for group in rows:
        if sorted(rows[group]) != list(range(32)):
            raise BlockRunError("the rxref run gave %d of 32 %s codes" % (len(rows[group]), group.lower()))
    vref = [rows["VSEL"][code][0] for code in range(32)]
    trim = [rows["TRIM"][code][1] - rows["TRIM"][code][0] for code in range(32)]
    return vref, trim


def bisect(variable, low, high, steps, body, high_when):
    """ngspice control lines that bisect variable between low and high; body sets it and sets q."""
    return ["let lo = %.6g" % low, "let hi = %.6g" % high, "let n = 0", "while n < %d" % steps,
            "  let %s = (lo + hi) / 2" % variable] + body + \
           ["  if q %s 0" % (">" if high_when else "<="), "    let hi = %s" % variable, "  else",
            "    let lo = %s" % variable, "  end", "  let n = n + 1", "end", "let %s = (lo + hi) / 2" % variable]


def slicer_deck(env):
    """One slicer with a bench clock: input offset, then the sampling instant for input steps.

    The instant is the 50% point of an input step at the slicer's in pin, at which q flips, minus the
    clock's crossing at its ck pin.
    """
    deck = Deck("* slicer offset and sampling instant", env)
    vdd = deck.vdd
    level = vdd * REFERENCE_K / 128
    deck.add("vdd vdd 0 {vdd}", "v_ref vref 0 %g" % level, "v_vr vr 0 %g" % level,
             "v_in in_dc 0 dc %g" % level, "v_step in_src in_dc pulse(0 0 1n %g %g 2n 4n)" % (STEP_EDGE, STEP_EDGE),
             "r_in in_src in 25", "v_cal cal 0 0",
             "v_ck ck_src 0 pulse(0 {vdd} %g %g %g 1n 4n)" % (CK_START, CK_EDGE, CK_EDGE),
             "r_ck ck_src ck 50", "cl_ck ck 0 %g" % CK_LOAD,
             "xs in vr vref cal ck q vdd 0 slicer", "cl_q q 0 8f")

    # Read the latch late in evaluation
    sample = ["  tran 5p %g" % STOP,
              "  meas tran latch_b find v(xs.outb) at=%g" % READ_AT,
              "  meas tran latch_a find v(xs.outa) at=%g" % READ_AT,
              "  set tp = $curplot", "  setplot const", "  let q = {$tp}.latch_b - {$tp}.latch_a",
              "  destroy $tp"]

    # Bisect the input level at which q flips
    lines = ["option klu"]
    lines += bisect("x", -OFFSET_SPAN, OFFSET_SPAN, OFFSET_STEPS,
                    ["  let vin = %g + x" % level, "  alter v_in dc = $&vin"] + sample, True)
    lines += ['echo "OFFSET $&x"', "let centre = %g + x" % level, "alter v_in dc = $&centre"]

    # Time the clock at the slicer
    lines += ["tran 5p %g" % STOP, "meas tran clock_cross when v(ck)=%g rise=1" % (vdd / 2),
              "set tp = $curplot", "setplot const", "let clock = {$tp}.clock_cross", "destroy $tp",
              'echo "CLOCK $&clock"']

    # Bisect the time of a step around the centre for each direction and overdrive
    for direction in ("rise", "fall"):
        for overdrive in OVERDRIVES:
            first, last = (-overdrive, overdrive) if direction == "rise" else (overdrive, -overdrive)
            body = ["  let start = t - %g" % (STEP_EDGE / 2),
                    "  alter @v_step[pulse] = [ %g %g $&start %g %g 2n 4n ]" % (first, last, STEP_EDGE, STEP_EDGE)]
            lines += bisect("t", CK_START - STEP_SPAN, CK_START + STEP_SPAN, STEP_STEPS, body + sample,
                            direction == "fall")

            lines += ['echo "INSTANT %s %g $&t"' % (direction, overdrive)]
    deck.control(*lines)
    return deck


def slicer_figures(log):
    offset = None
    clock = None
    instants = {}
    for line in log.splitlines():
        words = line.split()
        try:
            if len(words) == 2 and words[0] == "OFFSET":
                offset = float(words[1])
            elif len(words) == 2 and words[0] == "CLOCK":
                clock = float(words[1])
            elif len(words) == 4 and words[0] == "INSTANT":
                instants[(words[1], float(words[2]))] = float(words[3])
        except ValueError:
            raise BlockRunError("garbled slicer line: %s" % line.strip()) from None
    if offset is None or clock is None or len(instants) != 2 * len(OVERDRIVES):
        raise BlockRunError("the slicer run gave %s offset and %d of %d sampling instants"
                            % ("an" if offset is not None else "no", len(instants), 2 * len(OVERDRIVES)))
    if abs(offset) > OFFSET_SPAN * 0.99:
        raise BlockRunError("the slicer offset search hit the end of its range")
    for key, value in instants.items():
        if abs(value - CK_START) > STEP_SPAN * 0.99:
            raise BlockRunError("the sampling instant search for a %s step of %g V hit its range" % key)
        instants[key] = value - clock

    # Take the instant at the larger overdrive and the spread over every step as the aperture
    sample = (instants[("rise", OVERDRIVES[0])] + instants[("fall", OVERDRIVES[0])]) / 2
    aperture = max(instants.values()) - min(instants.values())
    return {"slicer_offset_v": offset, "sample_offset_s": sample, "slicer_aperture_s": aperture}
