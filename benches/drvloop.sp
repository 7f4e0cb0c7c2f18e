* drvloop: loop gain of the pre-driver's self-bias loop, with its match, 50 ohm source and pa_pcell load
* The loop (IN -> INV_P/INV_N -> AP/AN -> RFA/RFB -> FB -> RFC -> IN) is broken inside the body
* resistor of RFC (the kit's res_high_po is a head resistor, node rb, and a body resistor rbody).
* Nothing is cut: 1 A AC is injected at rb and at IN in two runs, which gives the 2x2 impedance
* matrix of the whole circuit at (rb, IN); the known body conductance G is removed from its
* admittance, and Middlebrook's voltage and current injection ratios Tv, Ti at the body's IN end
* are solved from what is left: T = (Tv Ti - 1)/(Tv + Ti + 2) (exact for a linear circuit).
* Prints pm_deg, the least phase margin over every unity crossing of |T| (180 if there is none),
* and the loop gain at 1 Hz.
.param vdb={vddb}
VDDB vddb 0 {vdb}
VDD vdd 0 {vdd}
* 50 ohm source at rest (the operating point of the self-biased stage without carrier)
VS src 0 dc 0
RS src rfin 50
XM rfin in 0 pa_inmatch
XPD in drv drv_en dbias vddb 0 pa_predrv
RDE vddb drv_en 1k
IREF pr 0 20u
XMR1 pr pr vddb vddb sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR2 dbias pr vddb vddb sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPC drv vg1 vg2 d 0 pa_pcell
VVG1 vg1s 0 0.65
RVG1 vg1s vg1 2k
VVG2 vg2 0 1.71
RD vdd d 50
* test currents: at RFC's inner node rb and at IN
I1 0 xpd.xrfc.rb dc 0 ac 1
I2 0 in dc 0 ac 0
.control
set num_threads=1
save v(in) v(xpd.xrfc.rb)
op
let rbody = @r.xpd.xrfc.rbody[resistance]
print rbody
ac dec 40 1 10e9
alter @i1[acmag] = 0
alter @i2[acmag] = 1
ac dec 40 1 10e9
setplot ac1
let z11 = ac1.v(xpd.xrfc.rb)
let z21 = ac1.v(in)
let z12 = ac2.v(xpd.xrfc.rb)
let z22 = ac2.v(in)
let det = z11*z22 - z12*z21
let g = 1/op1.rbody
* admittance at (rb, IN) without the body conductance
let n11 = z22/det - g
let n12 = -z12/det + g
let n21 = -z21/det + g
let n22 = z11/det - g
* voltage injection (1 V in series at the body's IN end): vy at the body's end, IN at vy + 1
let vy = (-n22*(n11+g) + (n21-g)*n12)/((n21-g)*(g-n12) + (g+n22)*(n11+g))
let tv = -vy/(vy+1)
* current injection (1 A into IN): split into the rest (ix) and into the body (iy)
let v1 = (g - n12)/(n11+g)
let ix = n21*v1 + n22
let iy = g*(1 - v1)
let ti = iy/ix
let t = (tv*ti - 1)/(tv + ti + 2)
let mt = mag(t)
let pt = cph(t)*180/pi
let npts = length(mt)
let pm_deg = 180
let ncross = 0
let i = 1
while i < npts
  let m0 = mt[i-1]
  let m1 = mt[i]
  if (m0 - 1)*(m1 - 1) <= 0
    let fr = (1 - m0)/(m1 - m0)
    let pc = pt[i-1] + fr*(pt[i] - pt[i-1])
    let pw = pc - 360*floor(pc/360 + 0.5)
    let pmi = 180 - abs(pw)
    let fc = frequency[i]
    echo "unity crossing near $&fc Hz: phase margin $&pmi deg"
    let ncross = ncross + 1
    if pmi < pm_deg
      let pm_deg = pmi
    end
  end
  let i = i + 1
end
let loop_gain_1hz = real(t[0])
let loop_phase_1hz_deg = pt[0]
print pm_deg ncross loop_gain_1hz loop_phase_1hz_deg
.endc
.end
