* drvloop: loop gain of the pre-driver's self-bias loop, with its match, 50 ohm source and pa_pcell load
* The loop (IN -> INV_P/INV_N -> AP/AN -> RFA/RFB -> FB -> RFC -> IN) is broken inside the body
* resistor of RFC (the kit's res_high_po is a head resistor, node rb, and a body resistor rbody).
* Nothing is cut: 1 A AC is injected at rb and at IN in two runs, which gives the 2x2 impedance
* matrix of the whole circuit at (rb, IN); the known body conductance G is removed from its
* admittance, and Middlebrook's voltage and current injection ratios Tv, Ti at the body's IN end
* are solved from what is left: T = (Tv Ti - 1)/(Tv + Ti + 2) (exact for a linear circuit).
* The deck writes the four impedances and the body resistance to drvloop.dat (full precision);
* that algebra and the figures are meas/pameas.py's (`loop --inject --pm`): pm_deg, the least
* phase margin over every unity crossing of |T| (180 if there is none), and ncross.
.param vdb={vddb}
VDDB vddb 0 {vdb}
VDD vdd 0 {vdd}
* 50 ohm source at rest (the operating point of the self-biased stage without carrier)
VS src 0 dc 0
RS src rfin 50
XM rfin in 0 pa_inmatch
XPD in drv drv_en bias_en dbias vdr vddb 0 pa_predrv
RDE vddb drv_en 1k
* DBIAS from pa_ref, with pa_decap (VDR's decap); BIAS_EN held at VDDB through 1 kohm
RBE vddb bias_en 1k
XREF bias_en rvg1 rvxt bias_ok dbias vddb vdd 0 0 pa_ref
XDEC rvg1 vdd vdr vddb 0 pa_decap
.nodeset v(xref.vp)={vddb-0.8}
XPC drv vg1 vg2 d 0 pa_pcell
VVG1 vg1s 0 0.65
RVG1 vg1s vg1 2k
VVG2 vg2 0 {0.64*vdd+1.05}
RD vdd d 50
* test currents: at RFC's inner node rb and at IN
I1 0 xpd.xrfc.rb dc 0 ac 1
I2 0 in dc 0 ac 0
.control
set num_threads=1
save v(in) v(xpd.xrfc.rb)
op
let rbody = @r.xpd.xrfc.rbody[resistance]
ac dec 40 1 10e9
alter @i1[acmag] = 0
alter @i2[acmag] = 1
ac dec 40 1 10e9
setplot ac1
* zij: voltage at port i (1 = rb, 2 = IN) with 1 A at port j
let z11 = ac1.v(xpd.xrfc.rb)
let z21 = ac1.v(in)
let z12 = ac2.v(xpd.xrfc.rb)
let z22 = ac2.v(in)
let rbody = 0*mag(z11) + op1.rbody
set wr_singlescale
set wr_vecnames
set numdgt=16
wrdata drvloop.dat z11 z21 z12 z22 rbody
.endc
.end
