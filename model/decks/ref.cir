* ref: pa_ref with its real loads at the bias point, for the model's bias terms
*
* pa_top's blocks wired as in pa_top, with DBIAS split by an ammeter (VAM), the core's VDDB
* fed apart from the pre-driver's and the core's VDDPA (the VXT divider and the pump) apart from
* the load's (M1's quiescent current), so that the reference's and the pump's own currents and
* the DBIAS current are read. DRV_EN is low, as while the bias settles; no carrier. The
* pre-driver's regulator runs its rail VDR at the chain's running current (its dummy load), so
* the same deck gives VDR's noise and its rejection of VDDB (ac_b = 1) and the bias nodes' of
* either rail. .nodeset guides the beta multiplier into its on state; the runner refuses a point
* whose VG1 shows it off.
* pa_boost's pump runs from CLK (32 MHz, 200 ps edges, from 50 ohm) in the transient, which .ic
* starts near its pumped level; .noise and .ac linearise at an operating point, where the pump
* stands still, so VG2's noise and transfer there are those of its unpumped leg (an estimate).
VPA vddpa 0 dc {vdd} ac {ac_pa}
VPAC vddpa_c 0 dc {vdd} ac {ac_pa}
VBC vddb_c 0 dc {vddb} ac {ac_b}
VB vddb 0 dc {vddb} ac {ac_b}
RBE vddb bias_en 1k
RDE drv_en 0 1k
RS rfin 0 50
XIM rfin in 0 pa_inmatch
XDRV in drv drv_en bias_en dbias vdr vddb 0 pa_predrv
VCK ck_src 0 pulse(0 {vddb} 5n 200p 200p 15.425n 31.25n)
RCK ck_src clk 50
XCORE drv d bias_en bias_ok dbias_r vdr vddb_c vddpa_c 0 clk pa_core
VAM dbias_r dbias 0
XLOAD vddpa d rfout 0 pa_load
RL rfout 0 50
XIN1 bok_n bias_ok vddb vddb sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN2 bok_n bias_ok 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
.nodeset v(xcore.xref.vp)={vddb-0.8}
.ic v(xcore.vbst)={1.5*vdd+0.49} v(xcore.vg2)={0.64*vdd+1.05}
