* pa_predrv: pre-driver of the PA on its own regulated rail VDR (cells/pa_predrv_core.spice).
* The core's sense input VSNS is tied to VDR here; the regloop bench opens that tie to measure
* the regulator's loop gain.
.subckt pa_predrv IN DRV DRV_EN BIAS_EN DBIAS VDR VDDB VSS
XC IN DRV DRV_EN BIAS_EN DBIAS VDR VDR VDDB VSS pa_predrv_core
.ends pa_predrv
