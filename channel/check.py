#!/usr/bin/env python3
# Channel pulse response check
import argparse
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PORTS = "dqn dqf an af bn bf stn stf scn scf vss".split()

SOURCE_V = 1.8
DELAY = 100e-12
EDGE = 30e-12
WIDTH = 500e-12
STEP_FREQ = 40e6
POINTS = 1000
TRAN_STOP = 12e-9
TRAN_STEP = 2e-12
LIMIT_PCT = 5.0

DECK = """* channel check
.include {netlist}

* DQ driven with a single pulse
vdq sdq 0 dc 0 ac 1 pulse(0 {amplitude} {delay} {edge} {edge} {flat} 100n)
rdq sdq dq1n 50
rdqf dq1f 0 50
ra1n a1n 0 50
ra1f a1f 0 50
rb1n b1n 0 50
rb1f b1f 0 50
rst1n st1n 0 50
rst1f st1f 0 50
rsc1n sc1n 0 50
rsc1f sc1f 0 50
x1 dq1n dq1f a1n a1f b1n b1f st1n st1f sc1n sc1f 0 channel

* neighbour a driven with a step
va sa 0 dc 0 ac 1 pulse(0 {amplitude} {delay} {edge} {edge} 100n 200n)
ra sa a2n 50
ra2f a2f 0 50
rdq2n dq2n 0 50
rdq2f dq2f 0 50
rb2n b2n 0 50
rb2f b2f 0 50
rst2n st2n 0 50
rst2f st2f 0 50
rsc2n sc2n 0 50
rsc2f sc2f 0 50
x2 dq2n dq2f a2n a2f b2n b2f st2n st2f sc2n sc2f 0 channel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vdq 0 1 1
wrdata dc.txt v(dq1f)
ac lin {points} {fstart} {fstop}
wrdata aclin.txt v(dq1f)
ac dec 40 10meg 10g
wrdata acdec.txt v(dq1f) v(dq2n) v(dq2f)
tran {tstep} {tstop} 0 {tstep}
wrdata tran.txt v(dq1f) v(dq2n) v(dq2f)
.endc
.end
"""


def fail(message):
    print("check: %s" % message)
    sys.exit(1)


def read_netlist(path):
    if not os.path.isfile(path):
        fail("channel netlist %s is missing" % path)
    try:
        with open(path) as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        fail("channel netlist %s cannot be read (%s)" % (path, error))
    header = re.search(r"^\.subckt\s+channel\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not header or header.group(1).split() != PORTS:
        fail("channel netlist %s has no subckt channel with ports %s" % (path, " ".join(PORTS)))
    if not re.search(r"^\.ends\s+channel\s*$", text, re.MULTILINE | re.IGNORECASE):
        fail("channel netlist %s does not close subckt channel" % path)


def load(path, columns, rows):
    if not os.path.isfile(path):
        fail("simulation wrote no %s" % os.path.basename(path))
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        fail("%s is garbled (%s)" % (os.path.basename(path), error))
    if data.shape[1] != columns or data.shape[0] < rows or not np.all(np.isfinite(data)):
        fail("%s has %d rows of %d columns, expected %d or more of %d"
             % (os.path.basename(path), data.shape[0], data.shape[1], rows, columns))
    return data


def pulse_spectrum(freq):
    center = DELAY + EDGE + (WIDTH - EDGE) / 2
    return (SOURCE_V * WIDTH * np.sinc(freq * WIDTH) * np.sinc(freq * EDGE)
            * np.exp(-2j * np.pi * freq * center))


def pulse_response(gain):
    """Far-end response to the source pulse, from the gain at 0, df, ..., POINTS df."""
    freq = STEP_FREQ * np.arange(POINTS + 1)
    spectrum = np.asarray(gain) * pulse_spectrum(freq)
    spectrum[-1] = spectrum[-1].real
    size = 16 * POINTS
    response = np.fft.irfft(spectrum, n=size) * size * STEP_FREQ
    times = np.arange(size) / (size * STEP_FREQ)
    window = times <= TRAN_STOP
    return times[window], response[window]


def plot(path, acdec):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freq = acdec[:, 0]
    s21 = 20 * np.log10(np.abs(2 * (acdec[:, 1] + 1j * acdec[:, 2])))
    next_db = 20 * np.log10(np.abs(2 * (acdec[:, 3] + 1j * acdec[:, 4])))
    fext_db = 20 * np.log10(np.abs(2 * (acdec[:, 5] + 1j * acdec[:, 6])))
    at = np.argmin(np.abs(freq - 1e9))

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.semilogx(freq, s21, label="DQ insertion loss")
    axes.semilogx(freq, fext_db, label="far-end crosstalk, one neighbour")
    axes.semilogx(freq, next_db, label="near-end crosstalk, one neighbour")
    axes.axvline(1e9, color="grey", linestyle=":")
    axes.plot([freq[at]], [s21[at]], "ko")
    axes.annotate("%.1f dB at 1 GHz" % s21[at], (freq[at], s21[at]), textcoords="offset points",
                  xytext=(6, 6))
    axes.set_xlim(1e7, 1e10)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("magnitude (dB)")
    axes.set_title("3 in channel between 50 ohm ends")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Check the channel transient model against its S21")
    parser.add_argument("--netlist", default=os.path.join(ROOT, "channel", "channel.spice"))
    parser.add_argument("--plot", default=os.path.join(ROOT, "doc", "channel_loss.png"))
    parser.add_argument("--workdir", default=os.path.join(ROOT, "build", "work", "channel", "check"))
    args = parser.parse_args()

    # Write the deck
    read_netlist(args.netlist)
    os.makedirs(args.workdir, exist_ok=True)
    for name in ("dc.txt", "aclin.txt", "acdec.txt", "tran.txt"):
        if os.path.exists(os.path.join(args.workdir, name)):
            os.remove(os.path.join(args.workdir, name))
    deck = DECK.format(netlist=os.path.abspath(args.netlist), amplitude=SOURCE_V, delay=DELAY,
                       edge=EDGE, flat=WIDTH - EDGE, points=POINTS, fstart=STEP_FREQ,
                       fstop=STEP_FREQ * POINTS, tstep=TRAN_STEP, tstop=TRAN_STOP)
    with open(os.path.join(args.workdir, "check.cir"), "w") as handle:
        handle.write(deck)

    # Run dc, ac and transient
    print("running ngspice in %s" % args.workdir)
    run = subprocess.run(["ngspice", "-b", "check.cir"], cwd=args.workdir,
                         capture_output=True, text=True)
    with open(os.path.join(args.workdir, "check.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        print("\n".join((run.stdout + run.stderr).strip().splitlines()[-10:]))
        fail("ngspice exited with status %d" % run.returncode)
    dc = load(os.path.join(args.workdir, "dc.txt"), 2, 2)
    aclin = load(os.path.join(args.workdir, "aclin.txt"), 3, POINTS)
    acdec = load(os.path.join(args.workdir, "acdec.txt"), 7, 100)
    tran = load(os.path.join(args.workdir, "tran.txt"), 4, 1000)
    if abs(tran[-1, 0] - TRAN_STOP) > 1e-12 or abs(aclin[-1, 0] - STEP_FREQ * POINTS) > 1.0:
        fail("a sweep stopped early")

    # Build the pulse response from S21
    print("building the pulse response by inverse FFT")
    gain = np.concatenate([[dc[-1, 1] / dc[-1, 0]], aclin[:, 1] + 1j * aclin[:, 2]])
    times, response = pulse_response(gain)

    # Compare with the transient
    print("comparing with the transient")
    simulated = np.interp(times, tran[:, 0], tran[:, 1])
    peak = response.max()
    if peak <= 0:
        fail("pulse response has no positive peak")
    error = 100 * np.abs(simulated - response).max() / peak
    loss = -20 * np.log10(np.abs(2 * gain[int(round(1e9 / STEP_FREQ))]))
    rdc = 50 / (dc[-1, 1] / dc[-1, 0]) - 100
    # Crosstalk is taken against the step launched on the aggressor, half the source step.
    launched = SOURCE_V / 2
    fext = 100 * np.abs(tran[:, 3]).max() / launched
    next_pct = 100 * np.abs(tran[:, 2]).max() / launched
    print("pulse_peak_v = %.4f" % peak)
    print("pulse_peak_tran_v = %.4f" % simulated.max())
    print("pulse_error_pct = %.3f" % error)
    print("loss_1ghz_db = %.3f" % loss)
    print("rdc_ohm = %.3f" % rdc)
    print("fext_pct = %.3f" % fext)
    print("next_pct = %.3f" % next_pct)

    # Plot the loss and crosstalk
    os.makedirs(os.path.dirname(os.path.abspath(args.plot)), exist_ok=True)
    plot(args.plot, acdec)
    print("wrote %s" % args.plot)

    # Hold the error to its limit
    if error > LIMIT_PCT:
        fail("pulse response differs from the S21 by %.2f%%, more than %g%%" % (error, LIMIT_PCT))
    print("check passed")


if __name__ == "__main__":
    main()
