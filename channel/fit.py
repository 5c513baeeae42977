#!/usr/bin/env python3
# Channel RLGC fit
import argparse
import os
import sys

import numpy as np
from scipy.optimize import brentq, fsolve, least_squares, nnls

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

LIGHT = 299792458.0
INCH = 0.0254

# Line
LENGTH = 3 * INCH
Z0 = 50.0
EPS_EFF = 4.0
TAN_DELTA = 0.02
RDC = 50.0                  # ohm/m, about 3.8 ohm over the line
LOSS_DB = 8.0
LOSS_FREQ = 1e9
SECTIONS = 30
CM_RATIO = 0.05
LM_RATIO = 0.07

# Fit band
BAND = (1e7, 1e10)
DIELECTRIC_BAND = (1e8, 1e10)
SKIN_BRANCHES = 5
DIELECTRIC_BRANCHES = 3


def band_grid(band, points=200):
    return np.logspace(np.log10(band[0]), np.log10(band[1]), points)


def fit_skin():
    """Corner frequencies and weights r_k with sum r_k x^2/(1+x^2) ~ sqrt(f)."""
    freq = band_grid(BAND)

    def solve(log_corners):
        x = freq[:, None] / 10 ** log_corners[None, :]
        basis = x ** 2 / (1 + x ** 2) / np.sqrt(freq)[:, None]
        weights, _ = nnls(basis, np.ones_like(freq))
        return basis @ weights - 1, weights

    start = np.linspace(np.log10(BAND[0]) - 0.5, np.log10(BAND[1]) + 0.5, SKIN_BRANCHES)
    log_corners = least_squares(lambda v: solve(v)[0], start).x
    error, weights = solve(log_corners)
    return 10 ** log_corners, weights, np.abs(error).max()


def fit_dielectric():
    """Corner frequencies and weights c_k with sum c_k x/(1+x^2) ~ 1 (constant loss tangent)."""
    freq = band_grid(DIELECTRIC_BAND)

    def solve(log_corners):
        x = freq[:, None] / 10 ** log_corners[None, :]
        basis = x / (1 + x ** 2)
        weights, _ = nnls(basis, np.ones_like(freq))
        return basis @ weights - 1, weights

    start = np.linspace(np.log10(DIELECTRIC_BAND[0]) - 0.3, np.log10(DIELECTRIC_BAND[1]) + 0.3,
                        DIELECTRIC_BRANCHES)
    log_corners = least_squares(lambda v: solve(v)[0], start).x
    error, weights = solve(log_corners)
    return 10 ** log_corners, weights, np.abs(error).max()


class Line:
    """Per-metre RLGC of one line for a given skin coefficient rs (ohm/m/sqrt(Hz))."""

    def __init__(self, rs, skin, dielectric):
        self.rs = rs
        delay = np.sqrt(EPS_EFF) / LIGHT
        self.l_target = Z0 * delay
        self.c_target = delay / Z0

        # Skin branches, R_k parallel L_k
        corners, weights = skin
        self.skin_r = rs * weights
        self.skin_l = self.skin_r / (2 * np.pi * corners)

        # Dielectric branches, G_k in series with C_k
        corners, weights = dielectric
        self.diel_c = self.c_target * TAN_DELTA * weights
        self.diel_g = 2 * np.pi * corners * self.diel_c

        # Solve outer L and C at the loss frequency
        # The skin branches add about as much inductance as the outer L at 1 GHz. L and C are
        # solved for 50 ohm and the target delay there, which leaves the line near 37 ohm at 10 GHz.
        omega = 2 * np.pi * LOSS_FREQ
        internal = np.imag(self.skin_z(omega)) / omega
        start = np.array([self.l_target - internal, self.c_target])
        scale = start.copy()

        def miss(x):
            self.l_outer, self.c_outer = x * scale
            z, y = self.z(omega), self.y(omega)
            return [np.abs(np.sqrt(z / y)) / Z0 - 1,
                    np.imag(np.sqrt(z * y)) / omega / delay - 1]

        solution, _, flag, message = fsolve(miss, np.ones(2), full_output=True)
        if flag != 1:
            raise RuntimeError("outer L and C did not converge: %s" % message)
        self.l_outer, self.c_outer = solution * scale

    def skin_z(self, omega):
        omega = np.asarray(omega, dtype=float)[..., None]
        jwl = 1j * omega * self.skin_l
        return np.sum(self.skin_r * jwl / (self.skin_r + jwl), axis=-1)

    def diel_y(self, omega):
        omega = np.asarray(omega, dtype=float)[..., None]
        jwc = 1j * omega * self.diel_c
        return np.sum(self.diel_g * jwc / (self.diel_g + jwc), axis=-1)

    def z(self, omega):
        return RDC + 1j * omega * self.l_outer + self.skin_z(omega)

    def y(self, omega):
        return 1j * omega * self.c_outer + self.diel_y(omega)


def ladder_s21(line, freq):
    """S21 of the pi ladder between 50 ohm ends."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    step = LENGTH / SECTIONS
    zs = line.z(omega) * step
    ys = line.y(omega) * step
    one = np.ones_like(zs)
    zero = np.zeros_like(zs)

    def shunt(y):
        return np.array([[one, zero], [y, one]])

    def series(z):
        return np.array([[one, z], [zero, one]])

    def chain(left, right):
        return np.einsum("ijn,jkn->ikn", left, right)

    section = chain(series(zs), shunt(ys))
    total = shunt(ys / 2)
    for _ in range(SECTIONS - 1):
        total = chain(total, section)
    total = chain(chain(total, series(zs)), shunt(ys / 2))
    a, b, c, d = total[0, 0], total[0, 1], total[1, 0], total[1, 1]
    return 2 / (a + b / Z0 + c * Z0 + d)


def loss_db(line, freq=LOSS_FREQ):
    return -20 * np.log10(np.abs(ladder_s21(line, [freq])[0]))


def solve_line(skin, dielectric):
    def miss(rs):
        return loss_db(Line(rs, skin, dielectric)) - LOSS_DB

    rs = brentq(miss, 1e-6, 1e-1, xtol=1e-12)
    return Line(rs, skin, dielectric)


def number(value):
    return "%.6g" % value


def netlist(line):
    step = LENGTH / SECTIONS
    lines = []
    add = lines.append
    cm = CM_RATIO * line.c_outer * step
    coupling = LM_RATIO
    share_dq = 1 - 2 * CM_RATIO
    share_neighbour = 1 - CM_RATIO

    add("* channel model")
    add("* Generated by channel/fit.py. Change the line constants there and rerun it.")
    add("* Per metre: Rdc %.4g ohm, Rs %.4g ohm/sqrt(Hz), outer L %.4g nH, C %.4g pF, tan delta %.3g."
        % (RDC, line.rs, line.l_outer * 1e9, line.c_outer * 1e12, TAN_DELTA))
    add("* %d sections of %.4g mm. Each neighbour couples to DQ with Cm/C %.3g and Lm/L %.3g."
        % (SECTIONS, step * 1e3, CM_RATIO, LM_RATIO))
    add("")
    add(".subckt channel dqn dqf an af bn bf stn stf scn scf vss")

    def node(prefix, index, near, far):
        if index == 0:
            return near
        if index == SECTIONS:
            return far
        return "%s%d" % (prefix, index)

    add("")
    add("* DQ and neighbours, series part")
    for i in range(SECTIONS):
        ports = []
        for prefix, near, far in (("d", "dqn", "dqf"), ("a", "an", "af"), ("b", "bn", "bf")):
            ports += [node(prefix, i, near, far), node(prefix, i + 1, near, far)]
        add("xtrio%d %s channel_trio" % (i, " ".join(ports)))

    add("")
    add("* DQ and neighbours, shunt part")
    for i in range(SECTIONS + 1):
        half = 0.5 if i in (0, SECTIONS) else 1.0
        dq, a, b = (node(p, i, n, f) for p, n, f in
                    (("d", "dqn", "dqf"), ("a", "an", "af"), ("b", "bn", "bf")))
        add("xgd%d %s vss channel_dielectric share=%s" % (i, dq, number(half * share_dq)))
        add("xga%d %s vss channel_dielectric share=%s" % (i, a, number(half * share_neighbour)))
        add("xgb%d %s vss channel_dielectric share=%s" % (i, b, number(half * share_neighbour)))
        add("cma%d %s %s %s" % (i, dq, a, number(half * cm)))
        add("cmb%d %s %s %s" % (i, dq, b, number(half * cm)))

    for name, near, far in (("st", "stn", "stf"), ("sc", "scn", "scf")):
        add("")
        add("* strobe line %s" % name)
        for i in range(SECTIONS):
            add("x%s%d %s %s channel_single"
                % (name, i, node(name, i, near, far), node(name, i + 1, near, far)))
        for i in range(SECTIONS + 1):
            half = 0.5 if i in (0, SECTIONS) else 1.0
            add("x%sg%d %s vss channel_dielectric share=%s"
                % (name, i, node(name, i, near, far), number(half)))

    add("")
    add(".ends channel")

    # Coupled section
    add("")
    add(".subckt channel_trio d0 d1 a0 a1 b0 b1")
    add("* Only the outer inductance is coupled, because the skin branches stand for flux inside")
    add("* the conductor.")
    add("ld d0 dm %s" % number(line.l_outer * step))
    add("la a0 am %s" % number(line.l_outer * step))
    add("lb b0 bm %s" % number(line.l_outer * step))
    add("kda ld la %s" % number(coupling))
    add("kdb ld lb %s" % number(coupling))
    add("xsd dm d1 channel_skin")
    add("xsa am a1 channel_skin")
    add("xsb bm b1 channel_skin")
    add(".ends channel_trio")

    # Single section
    add("")
    add(".subckt channel_single s0 s1")
    add("ls s0 sm %s" % number(line.l_outer * step))
    add("xs sm s1 channel_skin")
    add(".ends channel_single")

    # Series loss
    add("")
    add(".subckt channel_skin in out")
    add("rdc in k0 %s" % number(RDC * step))
    count = len(line.skin_r)
    for k in range(count):
        right = "out" if k == count - 1 else "k%d" % (k + 1)
        add("rs%d k%d %s %s" % (k, k, right, number(line.skin_r[k] * step)))
        add("ls%d k%d %s %s" % (k, k, right, number(line.skin_l[k] * step)))
    add(".ends channel_skin")

    # Shunt loss
    add("")
    add(".subckt channel_dielectric node vss share=1")
    add("c0 node vss {share*%s}" % number(line.c_outer * step))
    for k in range(len(line.diel_c)):
        add("rg%d node g%d {%s/share}" % (k, k, number(1 / (line.diel_g[k] * step))))
        add("cg%d g%d vss {share*%s}" % (k, k, number(line.diel_c[k] * step)))
    add(".ends channel_dielectric")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Fit the channel RLGC ladder and write its netlist")
    parser.add_argument("--out", default=os.path.join(ROOT, "channel", "channel.spice"))
    args = parser.parse_args()

    # Fit the loss networks
    print("fitting skin branches over %g to %g Hz" % BAND)
    print("fitting dielectric branches over %g to %g Hz" % DIELECTRIC_BAND)
    skin_corners, skin_weights, skin_error = fit_skin()
    diel_corners, diel_weights, diel_error = fit_dielectric()
    print("skin_fit_error_pct = %.2f" % (100 * skin_error))
    print("dielectric_fit_error_pct = %.2f" % (100 * diel_error))

    # Solve Rs for the loss target
    print("solving Rs for %.1f dB at %g Hz" % (LOSS_DB, LOSS_FREQ))
    line = solve_line((skin_corners, skin_weights), (diel_corners, diel_weights))
    if not np.all(line.skin_r > 0) or line.l_outer <= 0 or line.c_outer <= 0:
        sys.exit("fit: non-physical element values")

    # Report per-metre values
    print("rdc_ohm_per_m = %.4g" % RDC)
    print("rs_ohm_per_m_sqrt_hz = %.5g" % line.rs)
    omega = 2 * np.pi * LOSS_FREQ
    print("l_outer_nh_per_m = %.4g" % (line.l_outer * 1e9))
    print("l_1ghz_nh_per_m = %.4g" % (np.imag(line.z(omega)) / omega * 1e9))
    print("r_1ghz_ohm_per_m = %.4g" % np.real(line.z(omega)))
    print("c_outer_pf_per_m = %.4g" % (line.c_outer * 1e12))
    print("g_1ghz_s_per_m = %.4g" % np.real(line.y(omega)))
    print("tan_delta = %.3g" % TAN_DELTA)
    for k, (r, l) in enumerate(zip(line.skin_r, line.skin_l)):
        print("skin%d: R %.4g ohm/m parallel L %.4g nH/m (corner %.3g Hz)"
              % (k, r, l * 1e9, r / (2 * np.pi * l)))
    for k, (g, c) in enumerate(zip(line.diel_g, line.diel_c)):
        print("dielectric%d: G %.4g S/m series C %.4g pF/m (corner %.3g Hz)"
              % (k, g, c * 1e12, g / (2 * np.pi * c)))
    print("rdc_total_ohm = %.4g" % (RDC * LENGTH))
    for freq in (LOSS_FREQ, 1e10):
        omega = 2 * np.pi * freq
        print("z0_%dghz_ohm = %.4g" % (freq / 1e9, np.abs(np.sqrt(line.z(omega) / line.y(omega)))))
    sweep = np.linspace(1e6, LOSS_FREQ, 1000)
    phase = np.unwrap(np.angle(ladder_s21(line, sweep)))
    print("delay_1ghz_ns = %.4g" % (-phase[-1] / (2 * np.pi * LOSS_FREQ) * 1e9))
    print("ladder_loss_1ghz_db = %.4f" % loss_db(line))
    print("ladder_loss_10ghz_db = %.3f" % loss_db(line, 1e10))

    # Write the netlist
    with open(args.out, "w") as handle:
        handle.write(netlist(line))
    print("wrote %s" % os.path.relpath(args.out, ROOT))


if __name__ == "__main__":
    main()
