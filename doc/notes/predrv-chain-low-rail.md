# pa_predrv on VDR: the first cut's chain did not switch at ss_cold

**What failed.** The first cut's devices (pfet_01v8 and nfet_01v8 at L 0.15) run from VDR
(0.875 VDDB, an ideal rail in a scratch bench of the chain with pa_inmatch and pa_pcell) gave G1
1.19 V pp at tt but 0.10 V pp at ss_cold (VDR 1.42 V): AN rose only to 0.80 V, DRV stayed within
0.84-0.96 V.

**Cause.** pfet_01v8 at L 0.15 needs ~0.95 V of VSG for 10 uA at ss_cold (0.72 V at tt); with IN
swinging +-0.55 V around ~0.7 V on a 1.42 V rail the pfets hardly conduct. With low-Vt devices
and the first cut's sizes, DRV still reached only 1.01 V of 1.42 at ss_cold: INV_P could not pull
AP low within the half period.

**Fix.** Every device of the chain is low-Vt (pfet_01v8_lvt at its shortest L, 0.35 um;
nfet_01v8_lvt at 0.15 um), with INV_P 64/32 um, MPD 320 um and MND 100 um: DRV swings rail to
rail, G1 1.36 / 1.26 / 1.39 V pp at tt / ss_cold / ff_hot. The cost is power: MPD's gate at
L 0.35 alone takes ~1.2 pF, and the pre-driver with its regulator draws 14.9 mW from VDDB at tt
(9.5 mW at ss_cold with VDDB 1.62 V, 21.1 mW at ff_hot with 1.92 V; predrv_push) against the
first cut's 10.6 mW and the plan's 10 mW (12 mW at the worst corner). Open.
