* pa_predrv: pre-driver of the PA on its own regulated rail VDR.
.subckt pa_predrv IN DRV DRV_EN BIAS_EN DBIAS VDR VDDB VSS
* The circuit is pa_predrv_core; its sense input VSNS is tied to VDR here, the one tie that the
* regloop bench opens to measure the regulator's loop gain.
XC IN DRV DRV_EN BIAS_EN DBIAS VDR VDR VDDB VSS pa_predrv_core
.ends pa_predrv
