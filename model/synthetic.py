#!/usr/bin/env python3
# Synthetic model parameters
import argparse
import math
import sys

import numpy as np
from scipy.special import erfc

UI = 500e-12
DT = UI / 32
VDD = 1.8
LENGTH_UI = 32
UP_CODES = 16 * 64
DOWN_CODES = 32 * 64
UP_BASE = 4
DOWN_BASE = 5
UP_FINGERS = 1200.0 * 10
DOWN_FINGERS = 1180.0 * 1.144 * 10
NARROW_HEADER = ("# Test input chosen by hand for the typical corner with a fine DAC of about 1.2 coarse steps,\n"
                 "# not a simulation result.\n"
                 "# The values come from the formulas in model/synthetic.py, and the file was written by\n"
                 "# build/venv/bin/python model/synthetic.py %s\n")
HEADER = ("# Test input chosen by hand for the typical corner, not a simulation result.\n"
          "# The values come from the formulas in model/synthetic.py, and the file was written by\n"
          "# build/venv/bin/python model/synthetic.py %s\n")


def unit_ohm(coarse, fine, finger_ohm, base, slope=0.006):
    # Add the control fingers to the ballast. The coarse code switches binary groups of fingers
    # beside the base fingers, so base + coarse of them conduct, and the fine DAC trims them all.
    ballast = 1200.0
    fingers = finger_ohm / (base + coarse)
    return ballast + fingers / (1 + slope * (fine - 30))


def up_table(finger_ohm, slope=0.006):
    return [unit_ohm(code // 64, code % 64, finger_ohm, UP_BASE, slope) for code in range(UP_CODES)]


def down_table(finger_ohm, slope=0.006):
    return [unit_ohm(code // 64, code % 64, finger_ohm, DOWN_BASE, slope) for code in range(DOWN_CODES)]


def step(delay, skin_db, sigma, swing):
    # Smooth a skin-effect step (erfc) by a Gaussian for the dielectric loss and the edges
    time = np.arange(LENGTH_UI * 32) * DT
    since = np.clip(time - delay, 1e-15, None)
    k = skin_db / 8.686 / math.sqrt(math.pi * 1e9)
    raw = np.where(time > delay, erfc(k / (2 * np.sqrt(since))), 0.0)
    half = int(4 * sigma / DT)
    kernel = np.exp(-0.5 * (np.arange(-half, half + 1) * DT / sigma) ** 2)
    kernel /= kernel.sum()
    padded = np.concatenate((np.zeros(half), raw, np.full(half, raw[-1])))
    return swing * np.convolve(padded, kernel, mode="valid")


def pulse(delay, skin_db, sigma, swing, echo=0.0):
    # Take the one-UI pulse from the step and add a small echo after the round trip
    response = step(delay, skin_db, sigma, swing)
    shifted = np.concatenate((np.zeros(32), response[:-32]))
    result = response - shifted
    if echo:
        lag = int(round(900e-12 / DT))
        result[lag:] += echo * result[:-lag]
    return result


def crosstalk(main, factor, shift):
    # Follow the derivative of the aggressor's far-end pulse, as far-end crosstalk does
    slope = np.gradient(main, DT)
    result = -factor * 450e-12 * 0.01 * slope
    return np.concatenate((np.zeros(shift), result[:len(result) - shift]))


def typical():
    main = pulse(600e-12, 4.0, 125e-12, VDD / 2, echo=-0.03)
    dly = [2.70e-9 + 1.15e-9 * (code / 63) + 4e-12 * math.sin(code / 9) for code in range(64)]
    return {
        "corner_vdd": [VDD],
        "corner_temp": [25.0],
        "r_unit_pu": up_table(UP_FINGERS),
        "r_unit_pd": down_table(DOWN_FINGERS),

        # The synthetic unit does not bend with its voltage, so the replica's tables repeat the driver's
        "r_zq_pu": up_table(UP_FINGERS),
        "r_zq_pd": down_table(DOWN_FINGERS),
        "zq_offset_v": [0.004],
        "zq_settle_s": [200e-9],
        "rzq_ohm": [600.0],
        "pulse_dt": [DT],
        "pulse_main": list(main),
        "pulse_r_ohm": [50.0],
        "xtalk_a": list(crosstalk(main, 1.8, 0)),
        "xtalk_b": list(crosstalk(main, 1.5, 1)),
        "pulse_dram": list(pulse(500e-12, 4.0, 140e-12, 1.35 * 50 / 90)),
        "dram_vddq": [1.35],
        "vref_v": [VDD * (12 + code) / 128 * (1 + 0.002 * math.sin(code)) for code in range(32)],
        "trim_v": [2.5e-3 * (code - 16) + 0.3e-3 for code in range(32)],
        "slicer_offset_v": [0.002],
        "slicer_sigma_v": [0.004],
        "slicer_noise_v": [0.001],
        "slicer_aperture_s": [20e-12],
        "strobe_launch_s": [260e-12],
        "dly_s": dly,
        "dly_pass": [1] * 64,
        "ckf_skew_s": [3e-12],
        "strobe_min_pulse_s": [150e-12],
        "rx_delay_s": [30e-12],
        "sample_offset_s": [40e-12],
        "rj_rms_s": [3e-12],

        # Every launch edge of the transmit-pair window reaches the far end
        "strobe_edges": [4, 4],
    }


def narrow():
    # Give the fine DAC about 1.2 coarse steps where calibration lands, with the targets placed
    # so that a coarse search at fine code 32 leaves both fine codes below 8
    values = typical()
    up = up_table(13400.0, 0.0019)
    down = down_table(13250.0, 0.0019)
    values.update(r_unit_pu=up, r_unit_pd=down, r_zq_pu=list(up), r_zq_pd=list(down))
    return values


def ideal(height, width_ui=1.0):
    # Replace the pulse by a one-UI rectangle and remove crosstalk, offsets and noise
    values = typical()
    shape = np.zeros(LENGTH_UI * 32)
    start = 64
    shape[start:start + int(round(32 * width_ui))] = height
    values.update(pulse_main=list(shape), xtalk_a=[0.0] * shape.size, xtalk_b=[0.0] * shape.size,
                  slicer_offset_v=[0.0], slicer_sigma_v=[0.0], slicer_noise_v=[0.0])
    return values


def write(path, values, title=None):
    with open(path, "w") as handle:
        handle.write(title or HEADER % path)
        for key, array in values.items():
            for index, value in enumerate(array):
                handle.write("%s %d %.9g\n" % (key, index, value))


def main():
    parser = argparse.ArgumentParser(description="Write a synthetic model parameter file")
    parser.add_argument("path")
    parser.add_argument("--ideal", type=float, help="rectangular one-UI pulse of this height (V)")
    parser.add_argument("--narrow", action="store_true", help="fine DAC of about 1.2 coarse steps")
    args = parser.parse_args()
    if args.ideal is not None and args.narrow:
        parser.error("--ideal and --narrow cannot be combined")
    if args.narrow:
        values, header = narrow(), NARROW_HEADER
    else:
        values, header = typical() if args.ideal is None else ideal(args.ideal), HEADER
    write(args.path, values, header % " ".join(sys.argv[1:]))
    print("synthetic: wrote %d keys to %s" % (len(values), args.path))


if __name__ == "__main__":
    sys.exit(main())
