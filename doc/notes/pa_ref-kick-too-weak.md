# pa_ref: start-up kick too weak once VP carried its bypass cap

**What failed.** After the VP-to-VDDB bypass (see pa_ref-loop-peaking.md), settle_us at ss_cold,
VDDB 1.62 V rose from 1.20 us to 1.47 us: VG1 began to rise only ~250 ns after a re-enable and
only after the end of the supply ramp.

**Cause.** The kick device MK (nfet 0.42/2) gives ~17 uA at ss_cold with its gate at 1.62 V; VP
now carries ~3 pF (the 1.8 pF bypass and the mirror's gates), and pulling it down by ~0.9 V at
that current takes ~175 ns before the loop conducts.

**Fix.** MK is now nfet 2/0.5 (~10 times the current): VP falls in tens of ns, and settle_us at
ss_cold, VDDB 1.62 V, is back to 1.20 us (set by VG2 following the ramp).
