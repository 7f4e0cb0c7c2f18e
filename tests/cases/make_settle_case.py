#!/usr/bin/env python3
"""Writes settle_two_windows.dat, a made-up start-up record for the settle tests (generated file).

Two windows: 0-2 us (ramp start) and 3-5 us (re-enable), off in between. Each signal ramps
linearly to its final value over T, so it enters the 1% band at 0.99 T:
vg1 settles in 0.5 us then 0.4 us, vg2 in 0.3 us then 0.8 us; the worst is 0.8 us.
"""
import numpy as np

def ramp(t, start, final, settle):
    span = settle / 0.99
    return np.clip((t - start) / span, 0.0, 1.0) * final * (t >= start)

t = np.round(np.arange(0, 5.0e-6 + 1e-12, 2e-9), 12)
on1 = (t < 2e-6)
vg1 = np.where(on1, ramp(t, 0.0, 0.65, 0.5e-6), ramp(t, 3e-6, 0.65, 0.4e-6))
vg2 = np.where(on1, ramp(t, 0.0, 1.71, 0.3e-6), ramp(t, 3e-6, 1.71, 0.8e-6))
with open("settle_two_windows.dat", "w") as fh:
    fh.write(" time v(vg1) v(vg2)\n")
    for row in zip(t, vg1, vg2):
        fh.write(" ".join(f"{x:.9e}" for x in row) + "\n")
