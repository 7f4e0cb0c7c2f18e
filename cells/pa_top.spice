* pa_top: the analog level of the PA (pa_ctrl wraps it in the whole-circuit decks).
* RFIN -> pa_inmatch -> IN -> pa_predrv -> DRV -> pa_core (Cc, M1, M2, reference, pump, decap) -> D
* -> pa_load -> RFOUT. Inner nets are named as in every file: IN, DRV, D (VG1, VG2, G1, X, VBST
* inside the core). CLK is the transceiver's 32 MHz logic clock, which also clocks pa_ctrl.
.subckt pa_top RFIN RFOUT VDDPA VDDB VSS BIAS_EN DRV_EN BIAS_OK CLK
XIM RFIN IN VSS pa_inmatch
XDRV IN DRV DRV_EN BIAS_EN DBIAS VDR VDDB VSS pa_predrv
XCORE DRV D BIAS_EN BIAS_OK DBIAS VDR VDDB VDDPA VSS CLK pa_core
XLOAD VDDPA D RFOUT VSS pa_load
.ends pa_top
