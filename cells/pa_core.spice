* pa_core: the drawn core's level: the power cell, its reference, its decoupling, and pa_boost.
* Listed as a level (included by the decks), not as a cell, so that a drawn child's layout is
* not hidden by it. pa_ref's own BIAS_OK is REFOK; pa_boost adds VG2's state to it.
.subckt pa_core DRV D BIAS_EN BIAS_OK DBIAS VDR VDDB VDDPA VSS CLK
XPC DRV VG1 VG2 D VSS pa_pcell
XREF BIAS_EN VG1 VXT REFOK DBIAS VDDB VDDPA VSS NDIV pa_ref
XBST CLK BIAS_EN REFOK VXT NDIV VG2 VBST BIAS_OK VDDPA VDDB VSS pa_boost
XDEC VG1 VG2 VDR VDDB VSS pa_decap
.ends pa_core
