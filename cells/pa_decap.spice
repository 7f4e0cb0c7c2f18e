* pa_decap: decoupling of the bias nodes, the reference's rail and the pre-driver's rail VDR.
* cap_mim_m3_1 in 30 x 30 um cells (~1.8 pF each at 2 fF/um2); every plate pair sits between
* VSS and a node of at most 1.92 V, well inside the MIM's 0-5 V rating. No wire loads of its own:
* it is drawn (layout/core.py), and its extraction carries its plates' and bridges' capacitance.
.subckt pa_decap VG1 VG2 VDR VDDB VSS
* VG2: 14 cells, ~25 pF: against M2's Cgd (~0.3 pF) a drain swing of ~4 V leaves ~50 mV on VG2;
* tau with the divider's ~0.5 kohm Thevenin: ~14 ns.
XCVG2 VG2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=14 mult=14
* VG1: 10 cells, ~18 pF: tau with the replica's ~2.5 kohm and Rg's ~5 pF: 41 ns (tt), 71 ns
* (ss_cold); the +-0.6 V at G1 that Rg lets back leaves ~1 mV at 2.4 GHz; sets the rejection of
* VDDB from ~1 to 20 MHz with the core current (see pa_ref_core).
XCVG1 VG1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=10 mult=10
* VDDB: 16 cells, ~29 pF local decoupling of the reference's rail.
XCVDDB VDDB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=16 mult=16

* VDR: thin-oxide nfet MOS caps, gate on VDR, source, drain and body on VSS (VDR 1.4-1.7 V keeps
* the channel inverted at every corner). 2 um channels in 5 um fingers: each finger's channel
* resistance against its ~80 fF stays near 15 ps, so the decap still holds VDR at 2.4 GHz.
* 1450 x 100 um x 2 um = 0.29 mm2 of gate, ~2.4 nF at tt: the pass device's gds against this
* sets the rejection of VDDB's tone above the regulator's band.
XCVDR VSS VDR VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=2 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4 m=1450 mult=1450
.ends pa_decap
