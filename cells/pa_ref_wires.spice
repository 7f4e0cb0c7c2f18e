* pa_ref_wires: estimated wire loads of pa_ref until it is drawn (then this cell is dropped).
* Plain C to VSS, met1-met2 at ~0.1 fF/um; lengths from a ~250 x 150 um floorplan with the
* PMOS mirror (8 units of ~12 um) and its cascodes in two rows, the NMOS pair (9 units) and Rs
* beside them, the bypass MIMs and ROK at one end, and the divider along one edge.
.subckt pa_ref_wires VP VPG VN VCP VCN S VG1 VG2 DBIAS VOK BIAS_OK BIAS_EN ENB VSS
* VP: mirror gate line along the PMOS row (~110 um) plus the diode, kick and bypass taps (~60 um)
CVP VP VSS 17f
* VPG: MP1's gate, next to MP2 (~10 um)
CVPG VPG VSS 1f
* VN: NMOS pair gate line (~110 um across 9 units) plus the power-down tap (~20 um)
CVN VN VSS 13f
* VCP: PMOS cascode gate line (~160 um) plus the bias leg and bypass taps (~40 um)
CVCP VCP VSS 20f
* VCN: NMOS cascode gate line (~40 um) plus the bias leg and bypass taps (~40 um)
CVCN VCN VSS 8f
* S: start-up node, local (~20 um)
CS S VSS 2f
* VG1: from the replica to pa_pcell's Rg and the VG1 decap (~250 um of met2)
CVG1 VG1 VSS 25f
* VG2: from the divider to M2's gate strap and the VG2 decap (~250 um of met2)
CVG2 VG2 VSS 25f
* DBIAS: to the pre-driver (~200 um)
CDB DBIAS VSS 20f
* VOK: BIAS_OK leg to ROK and INV1 (~30 um)
CVOK VOK VSS 3f
* BIAS_OK: to pa_ctrl's input at the block edge (~150 um)
CBOK BIAS_OK VSS 15f
* BIAS_EN: from pa_ctrl and across the block to every switch (~250 um)
CBEN BIAS_EN VSS 25f
* ENB: across the block to the NMOS switches (~100 um)
CENB ENB VSS 10f
.ends pa_ref_wires
