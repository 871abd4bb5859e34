#!/usr/bin/env python3
"""Closed-form static noise margins of the Weiro bitcell, after Nakagome, Uvieghara and Hodges."""

import argparse
import math
import sys

# KIT PARAMETERS
# Square-law fit of sg13_lv devices at W/L = 1/0.13 um, tt, 1.2 V, 27 C (noise_margin_devices bench).
VTN = 0.409
VTP = 0.360
KN = 171.0e-6  # A/V^2
KP = 79.4e-6  # A/V^2

VDD = 1.2
VBL = 0.6
READERS = 2  # port A with port B on Q, port A with port C on QB

# BITCELL SIZES, W and L in um
ACCESS = (0.18, 0.13)
PULL_DOWN = (1.1, 0.13)
PULL_UP = (0.15, 0.13)


def check(condition, message):
    if not condition:
        raise ValueError(message)


def tangent_margin(k, v0, vdd, vt, q):
    """Noise at which the line y = -k x + v0 touches the unloaded inverter (appendix 2, A2.19 to A2.21)."""
    root = math.sqrt(q * (q * k * k + 2 * k + 1))
    return (v0 + vt - vdd + (vdd - 2 * vt) / (1 + q * k + root)) / (k + 1)


def rnm_low(r, q, n, vdd, vt, vbl):
    """Read margin with the read node at 0 (equation 3.3)."""
    check(r > 0 and q > 0 and n >= 1, "ratios must be positive")
    check(0 <= vbl < vdd - vt, "access device must stay linear")
    vs2 = vbl * (2 * vdd - 2 * vt - vbl)
    vr = vdd - (2 * r + n) / (r + n) * vt
    check((r + n) * vr * vr > n * vs2, "bitline too high for the linear model")
    k = r / (r + n) * (math.sqrt((r + n) * vr * vr / ((r + n) * vr * vr - n * vs2)) - 1)
    root = math.sqrt((1 + 2 * k + k * k / q) / q)
    return vt - (vr / (1 + r / (k * (r + n))) - (vdd - 2 * vt) / (1 + k / q + root)) / (k + 1)


def boundary_bitline(rp, n, vdd, vt):
    """Bitline level where the access device of a stored 1 leaves the linear region (equation 3.4)."""
    return vdd - vt - math.sqrt(rp / n * vt * (2 * vdd - 5 * vt))


def rnm_high(r, p, q, n, vdd, vt, vbl):
    """Read margin with the read node at 1 (equations 3.5 and 3.6)."""
    check(r > 0 and p > 0 and q > 0 and n >= 1, "ratios must be positive")
    check(0 <= vbl < vdd, "bitline must lie between the rails")
    rp = r * p
    if vbl <= boundary_bitline(rp, n, vdd, vt):
        # access device linear; y(x) from the current balance (A2.10), linearized at x = VT
        vs2 = vbl * (2 * vdd - 2 * vt - vbl)
        vr = vdd - (2 * rp / n + 1) * vt
        vp2 = vdd * (vdd - 4 * vt)
        if abs(rp - n) < 1e-9:
            k = (vdd * (vdd - 2 * vt) - vs2) / (2 * (vdd - 3 * vt) ** 2)
            v0 = (1 - k) * vdd + 4 * k * vt
        else:
            radicand = (rp - n) * (n * vs2 + rp * vp2) + n * n * vr * vr
            check(radicand > 0, "no linear solution at x = VT")
            root = math.sqrt(radicand)
            k = rp / (rp - n) * (((rp - n) * vdd + n * vr) / root - 1)
            v0 = (-n * vr + root) / (rp - n) + k * vt
    else:
        # access device saturated (A2.23 to A2.28)
        vs = vdd - vt - vbl
        vr = vdd - 2 * vt
        k = math.sqrt(rp * vr * vr / (rp * vr * vr - n * vs * vs)) - 1
        v0 = (k + 2) * vt + vr / (k + 1)
    return tangent_margin(k, v0, vdd, vt, q)


def wnm_low(r, p, q, vdd, vt):
    """Margin for writing 0 over a stored 1 through one access device (equation 3.7)."""
    return -rnm_high(r, p, q, 1, vdd, vt, 0.0)


def ratios(access, pull_down, pull_up, kn=KN, kp=KP):
    """Beta ratios r (pull-down over access) and p (pull-up over pull-down)."""
    for width, length in (access, pull_down, pull_up):
        check(width > 0 and length > 0, "device sizes must be positive")
    beta_access = kn * access[0] / access[1]
    beta_down = kn * pull_down[0] / pull_down[1]
    beta_up = kp * pull_up[0] / pull_up[1]
    return beta_down / beta_access, beta_up / beta_down


def margins(r, p, vdd=VDD, vt=None, vbl=VBL, n=READERS):
    vt = (VTN + VTP) / 2 if vt is None else vt
    return {
        "rnm_l": rnm_low(r, p, n, vdd, vt, vbl),
        "rnm_h": rnm_high(r, p, p, n, vdd, vt, vbl),
        "wnm_l": wnm_low(r, p, p, vdd, vt),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vdd", type=float, default=VDD)
    parser.add_argument("--vbl", type=float, default=None, help="read bitline level, VDD/2 if omitted")
    args = parser.parse_args(argv)
    vbl = args.vdd / 2 if args.vbl is None else args.vbl
    vt = (VTN + VTP) / 2

    r, p = ratios(ACCESS, PULL_DOWN, PULL_UP)
    print(f"vt = {vt:.3f}")
    print(f"r = {r:.3f}")
    print(f"p = {p:.3f}")
    for name, value in margins(r, p, args.vdd, vt, vbl).items():
        print(f"{name}_mv = {1000 * value:.1f}")

    # SWEEP OF r AT FIXED PULL-UP OVER ACCESS
    print("r     rp    rnm_l  rnm_h  wnm_l  (mV)")
    for r_step in (2.0, 3.0, 4.0, 5.33, 6.0):
        for rp in (0.3, 0.46, 0.6):
            try:
                values = list(margins(r_step, rp / r_step, args.vdd, vt, vbl).values())
            except ValueError:
                # no linear solution at x = VT: treated as no margin
                values = [math.nan] * 3
            print(f"{r_step:<5.2f} {rp:<5.2f} " + " ".join(f"{1000 * v:6.1f}" for v in values))
    return 0


if __name__ == "__main__":
    sys.exit(main())
