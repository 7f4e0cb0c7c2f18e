* pa_core: the drawn core's level: the power cell, its reference and its decoupling.
* Listed as a level (included by the decks), not as a cell, so that a drawn child's layout is
* not hidden by it.
.subckt pa_core DRV D BIAS_EN BIAS_OK DBIAS VDR VDDB VDDPA VSS
XPC DRV VG1 VG2 D VSS pa_pcell
XREF BIAS_EN VG1 VG2 BIAS_OK DBIAS VDDB VDDPA VSS pa_ref
XDEC VG1 VG2 VDR VDDB VSS pa_decap
.ends pa_core
