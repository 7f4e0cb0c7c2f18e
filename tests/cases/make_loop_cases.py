#!/usr/bin/env python3
"""Writes the loop-gain cases of the loop tests (generated files), as ngspice's wrdata writes an
.ac plot with `set wr_singlescale` and `set wr_vecnames`: the frequency once, then each complex
vector as two columns under its name (real, imaginary).

loop_two_pole.dat        T = A / ((1 + jf/p1)(1 + jf/p2)), p1 = 1 kHz, p2 = 1 MHz, A set so that
                         |T| = 1 at fc = 1.3 MHz (between samples):
                         PM = 180 - atan(fc/p1) - atan(fc/p2) = 37.6128 deg
loop_two_cross.dat       T = A (jf/fz) / ((1 + jf/p1)(1 + jf/p2)) exp(-j 2 pi f tau), A = 10,
                         fz = p1 = 1 kHz, p2 = 1 MHz, tau = 10 ns; written as re_t im_t columns.
                         Two unity crossings (closed form in the test); the upper one, where the
                         delay lags 36 deg, has the least margin
loop_two_cross_mirror.dat  the same samples on the mirrored axis f' = 1e9 / f: the crossing with
                         the least margin comes first
loop_below.dat           T = 0.5 / (1 + jf/1 kHz): never reaches unity
loop_above.dat           T = 10 / (1 + jf/1 GHz) up to 100 MHz: still above unity at the top
loop_peak.dat            T = K / (1 - (f/f0)^2 + j f/(Q f0)), K = 0.2, Q = 2, f0 = 1 MHz: peak
                         |T| = K Q / sqrt(1 - 1/(4 Q^2)) = 0.41312, margin 7.6785 dB
loop_real_t.dat          a real column t only (no imaginary part): must fail
loop_no_singlescale.dat  the scale written again for each vector: must fail
loop_garbled.dat         a row cut short: must fail
"""
import numpy as np


def write(name, f, cols):
    """cols: list of (header name, array); a complex array is written as two columns."""
    heads, data = ["frequency"], [f]
    for head, v in cols:
        if np.iscomplexobj(v):
            heads += [head, head]
            data += [v.real, v.imag]
        else:
            heads.append(head)
            data.append(v)
    with open(name, "w") as fh:
        fh.write(" " + " ".join(f"{h:<23}" for h in heads) + "\n")
        for row in zip(*data):
            fh.write(" " + " ".join(f"{x: .16e}" for x in row) + "\n")


def sweep(f0, f1, per_decade):
    n = int(round(np.log10(f1 / f0) * per_decade))
    return f0 * 10 ** (np.arange(n + 1) / per_decade)


jf = lambda f: 1j * f  # noqa: E731

f = sweep(1.0, 1e9, 40)
p1, p2 = 1e3, 1e6
fc = 1.3e6
a = np.sqrt(1 + (fc / p1) ** 2) * np.sqrt(1 + (fc / p2) ** 2)
write("loop_two_pole.dat", f, [("t", a / ((1 + jf(f) / p1) * (1 + jf(f) / p2)))])

tau = 10e-9
t2 = 10 * (jf(f) / 1e3) / ((1 + jf(f) / 1e3) * (1 + jf(f) / 1e6)) * np.exp(-2j * np.pi * f * tau)
write("loop_two_cross.dat", f, [("re_t", t2.real), ("im_t", t2.imag)])
write("loop_two_cross_mirror.dat", 1e9 / f[::-1], [("re_t", t2[::-1].real),
                                                   ("im_t", t2[::-1].imag)])

write("loop_below.dat", f, [("t", 0.5 / (1 + jf(f) / 1e3))])
fa = sweep(1.0, 1e8, 20)
write("loop_above.dat", fa, [("t", 10 / (1 + jf(fa) / 1e9))])

fp = sweep(1e3, 1e9, 200)
write("loop_peak.dat", fp, [("t", 0.2 / (1 - (fp / 1e6) ** 2 + jf(fp) / (2 * 1e6)))])

fr = sweep(1.0, 1e9, 10)
write("loop_real_t.dat", fr, [("t", 0.5 / (1 + fr / 1e3))])

tr = 0.5 / (1 + jf(fr) / 1e3)
with open("loop_no_singlescale.dat", "w") as fh:
    fh.write(" frequency t t frequency v v\n")
    for x, v in zip(fr, tr):
        fh.write(f" {x:.9e} {v.real:.9e} {v.imag:.9e} {x:.9e} 1.0 0.0\n")

with open("loop_garbled.dat", "w") as fh:
    fh.write(" frequency t t\n")
    for k, (x, v) in enumerate(zip(fr, tr)):
        fh.write(f" {x:.9e} {v.real:.9e}" + ("" if k == 5 else f" {v.imag:.9e}") + "\n")
