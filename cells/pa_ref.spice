* pa_ref: bias reference of the PA (first cut).
* A cascoded beta multiplier in weak inversion sets I = n*Vt*ln(K)/Rs (~20 uA a branch at tt,
* K = 8, Rs a res_high_po); low-voltage cascodes hold the mirror devices at ~0.2 V, so the
* reference runs from ~1.0 V at ss_cold, and they give the rejection of VDDB. Mirrored legs feed:
* VG1 (I into a diode replica of M1, 1/60 of it), DBIAS (I sourced to the pre-driver), BIAS_OK
* (I/2 against a fixed res_high_po sink), and VXT, a res_high_po divider of VDDPA under the VG2
* leg of pa_boost.
* Start-up: S is held at VDDB while BIAS_EN is low (and follows VDDB through CS on a supply ramp);
* on enable MK pulls the mirror's gate line VP down, every leg runs at several I, until VG1 nears
* its level and MSNS discharges S; after that the start-up draws nothing.
* Power-down (BIAS_EN low, taken through an RC as BEN): the PMOS mirror's gates and drains to
* VDDB, NMOS gates, the NMOS cascodes' sources and VG1 to VSS, the divider's foot open (pa_boost's
* switch at NDIV), the start-up path open: every node held, every current ~0 and M1 off.
*
* The circuit is pa_ref_core (cells/pa_ref_core.spice); pa_ref ties its mirror's diode node VP to
* MP1's gate, the one tie that the refloop bench opens to measure the beta multiplier's loop gain.
.subckt pa_ref BIAS_EN VG1 VXT BIAS_OK DBIAS VDDB VDDPA VSS NDIV
XB BIAS_EN VG1 VXT BIAS_OK DBIAS VDDB VDDPA VSS NDIV VP VP pa_ref_core
.ends pa_ref
