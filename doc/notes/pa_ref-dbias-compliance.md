# pa_ref: DBIAS current falling before VDDB - 0.35 V

**What failed.** With the PMOS mirror at lvt 20/2 (20 uA), DBIAS forced from 0 to VDDB
(VDDB 1.62 V) kept its 1 V value within 1% only up to VDDB - 0.47 V (tt), VDDB - 0.39 V
(ss_cold) and VDDB - 0.54 V (ff_hot); at VDDB - 0.35 V it had lost 4.3% (tt), 1.6% (ss_cold)
and 10% (ff_hot), against the compliance the pre-driver needs (up to VDDB - 0.35 V).

**Cause.** At 20 uA the 20/2 mirror devices ran near strong inversion (VSG - Vth ~0.33 V, Vdsat
0.27 V at tt, 0.36 V at ff_hot) while the low-voltage cascodes held them at VSD ~0.24 V: the
mirror devices sat at the knee, and the cascodes (Vdsat 0.18 V) needed as much again.

**Fix.** PMOS mirror units lvt 40/1 (Vdsat 0.15/0.10/0.20 V at tt/ss_cold/ff_hot), cascodes lvt
80/1 (Vdsat ~0.1 V), VCP's diode lvt 40/1 at I/2 and Rcp 20 -> 15 kohm, so the mirror drains
sit at VDDB - 0.19/0.16/0.23 V. At VDDB - 0.35 V DBIAS is now within 1.2/1.7% (tt, VDDB
1.62/1.92 V), 0.9/1.4% (ss_cold) and 2.2/2.7% (ff_hot, where the PTAT current is 27 uA) of its
1 V value. The 1% drop now comes between VDDB - 0.34 V (ss_cold, 1.62 V) and VDDB - 0.48 V
(ff_hot, 1.92 V), VDDB - 0.37 V at tt: not met yet at 1%. Going further costs a larger mirror,
whose capacitance on VP lowers the rejection of VDDB (the wider devices already cost ~3 dB of
rejection_db, partly won back with the VG1 decap).
