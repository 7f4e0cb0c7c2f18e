# The pa bench measured the PA while VDR was still slewing

**What failed.** With the pre-driver on its regulated rail, the pa bench at ss_cold, VDDB 1.62
(schematic pa_ref, `signoff sim signoff/pa.toml pa --corner ss_cold --at vddb=1.62 --schematic`)
gave 10.75 dBm, 25.1% PAE and -44.0 dBc of sidebands. VDR, read from the run's pa.dat in 50 ns
steps, fell from 1.394 V at the operating point to 1.20 V at 150-200 ns and was still rising
through the 400-500 ns window (1.326 to 1.336 V).

**Cause.** The bench held DRV_EN high from the start, so its operating point had the chain in
its DC state (no carrier yet) and the dummy load off. Once the carrier switched the chain, its
current differed from the DC one, and the regulator's pass gate, slewed by the error amplifier's
tail current, took hundreds of nanoseconds to follow. The product never starts that way: pa_ctrl
raises DRV_EN after the bias settles, while the dummy load already draws the chain's running
current (R23).

**Fix.** The bench raises DRV_EN through 1 kohm at 5 ns. The same run then holds VDR at
1.418-1.44 V, settled by ~250 ns, and gives 11.38 dBm, 27.1% PAE and -60.2 dBc at ss_cold with
VDDB 1.62 (schematic pa_ref; the power stage's resizing was not in yet).
