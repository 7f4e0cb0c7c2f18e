#!/usr/bin/env python3
"""Plots of one pa bench run (generated figures): drain, gate and output waveforms over four
carrier periods, and the output spectrum around f0 with the rail tone's sidebands.

    python3 design/plot_pa.py RUN_FOLDER/pa.dat doc/pa_tt.png "pa tt vddb 1.8, schematic"

The data is the pa bench's wrdata file (benches/pa.sp); its window is 400-500 ns.
"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "meas"))
import pameas as pm  # noqa: E402

F0, FM, T0, T1 = 2.4e9, 20e6, 400e-9, 500e-9


def main(data_path, png_path, title):
    d = pm.read_wrdata(data_path)
    t = pm.column(d, "time")
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(9, 3.4))
    sel = (t >= T1 - 4 / F0) & (t <= T1)
    for name, label in (("v(xpa.d)", "drain D"), ("v(xpa.xcore.xpc.g1)", "gate G1"),
                        ("v(rfout)", "RFOUT")):
        if name in d:
            a1.plot((t[sel] - t[sel][0]) * 1e12, d[name][sel], label=label)
    a1.set_xlabel("time (ps)")
    a1.set_ylabel("V")
    a1.legend(fontsize=8)
    a1.grid(alpha=0.3)
    v = pm.column(d, "v(rfout)")
    c = abs(pm.phasor(t, v, F0, T0, T1))
    offs = np.arange(-60e6, 60e6 + 1, 10e6)
    rel = [20 * np.log10(max(abs(pm.phasor(t, v, F0 + f, T0, T1)), 1e-12) / c) for f in offs]
    a2.stem(offs / 1e6, rel, bottom=-100)
    a2.axhline(-45, color="r", lw=0.8, ls="--", label="-45 dBc limit")
    a2.set_xlabel("offset from 2.4 GHz (MHz)")
    a2.set_ylabel("dBc")
    a2.set_ylim(-100, 5)
    a2.legend(fontsize=8)
    a2.grid(alpha=0.3)
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(png_path, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_pa.py PA_DAT PNG TITLE")
    main(*sys.argv[1:])
