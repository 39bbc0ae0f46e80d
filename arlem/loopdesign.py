"""Loop coefficients from the (1 - 1/z)^2 prototype for the four-packet dac.

The dac pulse of one bit is four exponential packets. The first starts one
slot after the strobe, half a slot after the sequencer takes the bit, and
lasts a slot and a half; the other three start in the middle of slots 1 to 3
and last a slot, so the pulse spans Ts/4 to 9Ts/8. With the loop
filter H(s) = a2/(s Ts)^2 + a1/(s Ts), impulse-invariant mapping of that pulse
matches the prototype's pulse response l[n] = n + 1 for every n >= 2 when
a2 = 1 and a1 = 1 + c, c being the pulse's centroid in periods. The sample at
n = 1 then falls short, which the script reports and checks by simulation.
"""
import argparse
import sys

import numpy as np

from arlem.spectrum import sndr_db

PERIOD = 390.625e-9
SLOTS = 4


def packet_times(tau):
    """Start times, lengths and kept shares of the packets, in periods."""
    starts = np.array([2 / 8] + [(2 * k + 1) / 8 for k in range(1, SLOTS)])
    lengths = np.array([3 / 8] + [2 / 8] * (SLOTS - 1))
    kept = 1 - np.exp(-lengths / tau)
    return starts, lengths, kept


def pulse_in(lo, hi, tau):
    """Area and first moment about hi of the unit dac pulse that falls in [lo, hi]."""
    starts, lengths, kept = packet_times(tau)
    area = 0.0
    moment = 0.0
    for start, length, share in zip(starts, lengths, kept):
        a, b = max(lo, start), min(hi, start + length)
        if b <= a:
            continue
        grid = np.linspace(a, b, 2001)
        current = np.exp(-(grid - start) / tau) / (tau * share * SLOTS)
        area += np.trapezoid(current, grid)
        moment += np.trapezoid(current * (hi - grid), grid)
    return area, moment


def centroid(tau):
    area, moment = pulse_in(0, 2, tau)
    return 2 - moment / area


def coefficients(tau):
    c = centroid(tau)
    a2, a1 = 1.0, 1.0 + c
    area1, moment1 = pulse_in(0, 1, tau)
    first = a1 * area1 + a2 * moment1
    return a1, a2, c, first


def simulate(amplitude, periods, a1, a2, tau, frequency=None, phase=0.0):
    """Per-period exact integration of the loop; the input is held over each period."""
    this_area, this_moment = pulse_in(0, 1, tau)
    tail_area, tail_moment = pulse_in(1, 2, tau)
    # the tail of bit n-1 lands in [0, 1/8] of period n
    moment_tail = tail_moment - tail_area * 1.0
    if frequency is None:
        u = np.full(periods, amplitude)
    else:
        u = amplitude * np.sin(2 * np.pi * frequency * np.arange(periods) + phase)
    x1 = x2 = 0.0
    bit = previous = 1.0
    bits = np.empty(periods)
    x1_peak = 0.0
    for n in range(periods):
        bits[n] = bit
        x2 += x1 + u[n] / 2 - bit * this_moment - previous * (moment_tail + tail_area)
        x1 += u[n] - bit * this_area - previous * tail_area
        x1_peak = max(x1_peak, abs(x1))
        previous = bit
        bit = 1.0 if a2 * x2 + a1 * x1 >= 0 else -1.0
    return bits, x1_peak


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--tau-ns", type=float, default=15.0, help="packet time constant")
    parser.add_argument("--r1", type=float, default=250e3)
    parser.add_argument("--c1", type=float, default=6e-12)
    parser.add_argument("--cu", type=float, default=0.249e-12)
    parser.add_argument("--vref", type=float, default=0.8)
    parser.add_argument("--c2", type=float, default=2.5e-12)
    parser.add_argument("--periods", type=int, default=1 << 16)
    args = parser.parse_args(argv)

    tau = args.tau_ns * 1e-9 / PERIOD
    a1, a2, c, first = coefficients(tau)
    full_scale = 8 * args.cu * args.vref * args.r1 / PERIOD
    rz = a1 / a2 * PERIOD / args.c2
    print(f"pulse centroid = {c:.4f} periods")
    print(f"a2 = {a2:.4f}, a1 = {a1:.4f}, l[1] = {first:.4f} against 2 for the prototype")
    print(f"full scale = {full_scale:.4f} V differential")
    print(f"w1 Ts = {PERIOD / (args.r1 * args.c1):.4f}")
    print(f"Rz C2 = {a1 / a2 * PERIOD * 1e9:.1f} ns, Rz = {rz / 1e3:.1f} kOhm with C2 = {args.c2 * 1e12:.2f} pF")

    tone = 53 / args.periods
    for scale in (0.7, 0.85, 1.0, 1.15, 1.3):
        bits, peak = simulate(0.5, args.periods, a1 * scale, a2, tau, frequency=tone)
        sqnr, _ = sndr_db(bits, 1.0, 1 / 256)
        print(f"a1 x {scale:.2f}: SQNR at -6 dBFS = {sqnr:.1f} dB, x1 peak = {peak:.2f} steps of full scale")
    bits, peak = simulate(0.5, args.periods, a1, a2, tau, frequency=tone)
    step = 8 * args.cu * args.vref / args.c1
    print(f"x1 peak = {peak * step:.3f} V differential, {peak * step / 2:.3f} V per side")
    return 0


if __name__ == "__main__":
    sys.exit(main())
