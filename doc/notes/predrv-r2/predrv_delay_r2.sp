* predrv_delay_r2: pre-driver delay against VDDB, G1 swing, pre-driver power, input swing, S11, device
* peaks, for the quiet-rail pre-driver (cells/pa_predrv_r2.spice, whose inner nets differ from the
* first cut's: VQ, NR, SNA), plus the quiet rail's mean and its change with VDDB.
* Chain: 50 ohm source (trapezoid, 2.4 GHz, 40 ps edges) -> pa_inmatch -> pa_predrv -> pa_pcell.
* Two runs, VDDB = {vddb} - 0.05 and {vddb} + 0.05; figures are the mean of the two runs, the
* sensitivity their difference over 0.1 V. Each run settles 300 ns (the self-bias loop: RC ~55 ns,
* unity crossing near 30 MHz; G1's Rg (Cc + Cgg) ~10 ns) and is measured over its last 8 carrier periods.
* Source: EMF trapezoid of +-0.504 V, whose 2.4 GHz fundamental is 0.632 V peak: 0 dBm available.
.param vdb={vddb}
.csparam vddbc={vddb}
.param per=416.67p
.csparam perc=416.67p
VDDB vddb 0 {vdb}
* VAM: the pre-driver's own VDDB current (the reference stand-in and DRV_EN's pull are outside it)
VAM vddb vddb_pd 0
VDD vdd 0 {vdd}
VS src 0 pulse(-0.504 0.504 0 40p 40p {per/2-40p} {per})
RS src rfin 50
XM rfin in 0 pa_inmatch
XPD in drv drv_en dbias vddb_pd 0 pa_predrv
* DRV_EN: VDDB-level logic high through 1 kohm
RDE vddb drv_en 1k
* pa_ref stand-in: 20 uA sourced into DBIAS from VDDB by a long-L pfet mirror
IREF pr 0 20u
XMR1 pr pr vddb vddb sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR2 dbias pr vddb vddb sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* load: the power cell, VG1 0.65 V through 2 kohm, VG2 1.71 V, D fed from VDDPA through 50 ohm
XPC drv vg1 vg2 d 0 pa_pcell
VVG1 vg1s 0 0.65
RVG1 vg1s vg1 2k
VVG2 vg2 0 1.71
RD vdd d 50
.control
set num_threads=1
save v(src) v(rfin) v(in) v(drv) v(xpc.g1) i(vam) v(drv_en) v(dbias) v(vddb_pd)
+ v(xpd.enb) v(xpd.nr) v(xpd.vq) v(xpd.sna) v(xpd.ap) v(xpd.an)
* mx: the larger of two scalars
define mx(a, b) (a + b + abs(a - b))/2
let f0 = 1/perc
let ws = 300n - 8*perc
let we = 300n
let k = 0
foreach dv -0.05 0.05
  let vnow = vddbc + $dv
  alterparam vdb = $&vnow
  reset
  tran 1p 300n
  let k = k + 1
  meas tran g1max max v(xpc.g1) from=ws to=we
  meas tran g1min min v(xpc.g1) from=ws to=we
  meas tran g1avg avg v(xpc.g1) from=ws to=we
  meas tran inmax max v(in) from=ws to=we
  meas tran inmin min v(in) from=ws to=we
  meas tran inavg avg v(in) from=ws to=we
  meas tran iavg avg i(vam) from=ws to=we
  meas tran vqavg avg v(xpd.vq) from=ws to=we
  meas tran vqmin min v(xpd.vq) from=ws to=we
  meas tran apmax max v(xpd.ap) from=ws to=we
  meas tran apmin min v(xpd.ap) from=ws to=we
  let g1lo = g1min + 0.2*(g1max - g1min)
  let g1hi = g1min + 0.8*(g1max - g1min)
  let tm = ws + perc
  * delay: RFIN's rising (falling) mid-crossing to the next rising (falling) crossing of G1's average
  meas tran trr when v(rfin)=0 rise=1 td=tm
  meas tran tgr when v(xpc.g1)=g1avg rise=1 td=trr
  meas tran trf when v(rfin)=0 fall=1 td=tm
  meas tran tgf when v(xpc.g1)=g1avg fall=1 td=trf
  * G1 edges 20-80 % and duty
  meas tran te1 when v(xpc.g1)=g1lo rise=1 td=tm
  meas tran te2 when v(xpc.g1)=g1hi rise=1 td=te1
  meas tran te3 when v(xpc.g1)=g1hi fall=1 td=tm
  meas tran te4 when v(xpc.g1)=g1lo fall=1 td=te3
  meas tran thi when v(xpc.g1)=g1avg fall=1 td=tgr
  * S11 from the incident and reflected waves at RFIN at f0: gamma = (2 V(rfin) - V(src)) / V(src)
  let wc = cos(2*pi*f0*time)
  let wsn = sin(2*pi*f0*time)
  let rc = v(rfin)*wc
  let rs = v(rfin)*wsn
  let sc = v(src)*wc
  let ss = v(src)*wsn
  meas tran rci integ rc from=ws to=we
  meas tran rsi integ rs from=ws to=we
  meas tran sci integ sc from=ws to=we
  meas tran ssi integ ss from=ws to=we
  let gre = ((2*rci - sci)*sci + (2*rsi - ssi)*ssi)/(sci^2 + ssi^2)
  let gim = ((2*rsi - ssi)*sci - (2*rci - sci)*ssi)/(sci^2 + ssi^2)
  let s11 = 10*log10(gre^2 + gim^2)
  * peak |Vgs|, |Vds|, |Vgd| of the pre-driver's thin devices over the whole run (MNF is a 3.3 V
  * native device, its |Vds| = VDDB - VQ); one line a terminal pair, d g s as in the cell
  let vgs = 0
  let vds = 0
  let vgd = 0
  * MPI: d xpd.enb, g drv_en, s vddb_pd
  let vgs = mx(vgs, vecmax(abs(v(drv_en) - v(vddb_pd))))
  let vds = mx(vds, vecmax(abs(v(xpd.enb) - v(vddb_pd))))
  let vgd = mx(vgd, vecmax(abs(v(drv_en) - v(xpd.enb))))
  * MNI: d xpd.enb, g drv_en, s 0
  let vgs = mx(vgs, vecmax(abs(v(drv_en) - 0)))
  let vds = mx(vds, vecmax(abs(v(xpd.enb) - 0)))
  let vgd = mx(vgd, vecmax(abs(v(drv_en) - v(xpd.enb))))
  * MNR: d xpd.nr, g xpd.nr, s 0
  let vgs = mx(vgs, vecmax(abs(v(xpd.nr) - 0)))
  let vds = mx(vds, vecmax(abs(v(xpd.nr) - 0)))
  * MNBX: d dbias, g xpd.enb, s 0
  let vgs = mx(vgs, vecmax(abs(v(xpd.enb) - 0)))
  let vds = mx(vds, vecmax(abs(v(dbias) - 0)))
  let vgd = mx(vgd, vecmax(abs(v(xpd.enb) - v(dbias))))
  * MPA: d xpd.ap, g in, s vddb_pd
  let vgs = mx(vgs, vecmax(abs(v(in) - v(vddb_pd))))
  let vds = mx(vds, vecmax(abs(v(xpd.ap) - v(vddb_pd))))
  let vgd = mx(vgd, vecmax(abs(v(in) - v(xpd.ap))))
  * MNA: d xpd.ap, g in, s xpd.sna
  let vgs = mx(vgs, vecmax(abs(v(in) - v(xpd.sna))))
  let vds = mx(vds, vecmax(abs(v(xpd.ap) - v(xpd.sna))))
  let vgd = mx(vgd, vecmax(abs(v(in) - v(xpd.ap))))
  * MNEN: d xpd.sna, g drv_en, s 0
  let vgs = mx(vgs, vecmax(abs(v(drv_en) - 0)))
  let vds = mx(vds, vecmax(abs(v(xpd.sna) - 0)))
  let vgd = mx(vgd, vecmax(abs(v(drv_en) - v(xpd.sna))))
  * MPB: d xpd.an, g in, s xpd.vq
  let vgs = mx(vgs, vecmax(abs(v(in) - v(xpd.vq))))
  let vds = mx(vds, vecmax(abs(v(xpd.an) - v(xpd.vq))))
  let vgd = mx(vgd, vecmax(abs(v(in) - v(xpd.an))))
  * MNB: d xpd.an, g in, s 0
  let vgs = mx(vgs, vecmax(abs(v(in) - 0)))
  let vds = mx(vds, vecmax(abs(v(xpd.an) - 0)))
  let vgd = mx(vgd, vecmax(abs(v(in) - v(xpd.an))))
  * MPX: d xpd.ap, g drv_en, s vddb_pd
  let vgs = mx(vgs, vecmax(abs(v(drv_en) - v(vddb_pd))))
  let vds = mx(vds, vecmax(abs(v(xpd.ap) - v(vddb_pd))))
  let vgd = mx(vgd, vecmax(abs(v(drv_en) - v(xpd.ap))))
  * MNX: d xpd.an, g xpd.enb, s 0
  let vgs = mx(vgs, vecmax(abs(v(xpd.enb) - 0)))
  let vds = mx(vds, vecmax(abs(v(xpd.an) - 0)))
  let vgd = mx(vgd, vecmax(abs(v(xpd.enb) - v(xpd.an))))
  * MPD: d drv, g xpd.ap, s vddb_pd
  let vgs = mx(vgs, vecmax(abs(v(xpd.ap) - v(vddb_pd))))
  let vds = mx(vds, vecmax(abs(v(drv) - v(vddb_pd))))
  let vgd = mx(vgd, vecmax(abs(v(xpd.ap) - v(drv))))
  * MND: d drv, g xpd.an, s 0
  let vgs = mx(vgs, vecmax(abs(v(xpd.an) - 0)))
  let vds = mx(vds, vecmax(abs(v(drv) - 0)))
  let vgd = mx(vgd, vecmax(abs(v(xpd.an) - v(drv))))
  let dly = ((tgr - trr) + (tgf - trf))/2*1e12
  let pp = g1max - g1min
  let pdc = iavg*vnow*1000
  let inpk = inmax - inavg
  if inavg - inmin > inpk
    let inpk = inavg - inmin
  end
  let trise = (te2 - te1)*1e12
  let tfall = (te4 - te3)*1e12
  let duty = (thi - tgr)/perc
  echo "run $&k: vddb $&vnow dly_ps $&dly g1_pp $&pp pdc_mw $&pdc in_pk $&inpk s11 $&s11 tr $&trise tf $&tfall duty $&duty vgs $&vgs vds $&vds vgd $&vgd vq $&vqavg vqmin $&vqmin ap $&apmin $&apmax"
  set vq$&k = "$&vqavg"
  set dly$&k = "$&dly"
  set pp$&k = "$&pp"
  set pdc$&k = "$&pdc"
  set inpk$&k = "$&inpk"
  set gam$&k = "$&s11"
  set tr$&k = "$&trise"
  set tf$&k = "$&tfall"
  set duty$&k = "$&duty"
  set vgs$&k = "$&vgs"
  set vds$&k = "$&vds"
  set vgd$&k = "$&vgd"
end
let dly_ps = ($dly1 + $dly2)/2
let dtau_dv_ps_per_v = ($dly2 - $dly1)/0.1
let g1_pp_v = ($pp1 + $pp2)/2
let predrv_pdc_mw = ($pdc1 + $pdc2)/2
let g1_duty = ($duty1 + $duty2)/2
let vq_v = ($vq1 + $vq2)/2
let dvq_dvddb = ($vq2 - $vq1)/0.1
* the worse of the two runs for the limits
let in_pk_v = $inpk1
let s11_db = $gam1
let g1_trise_ps = $tr1
let g1_tfall_ps = $tf1
if $inpk2 > in_pk_v
  let in_pk_v = $inpk2
end
if $gam2 > s11_db
  let s11_db = $gam2
end
if $tr2 > g1_trise_ps
  let g1_trise_ps = $tr2
end
if $tf2 > g1_tfall_ps
  let g1_tfall_ps = $tf2
end
* device peaks at VDDB = {vddb}: the mean of the runs at {vddb} -+ 0.05 (rail-to-rail nodes move
* with VDDB, so the run at {vddb} + 0.05 alone would judge a supply past the range)
let predrv_vgs_pk = ($vgs1 + $vgs2)/2
let predrv_vds_pk = ($vds1 + $vds2)/2
let predrv_vgd_pk = ($vgd1 + $vgd2)/2
print dly_ps dtau_dv_ps_per_v g1_pp_v predrv_pdc_mw vq_v dvq_dvddb in_pk_v s11_db g1_trise_ps g1_tfall_ps g1_duty predrv_vgs_pk predrv_vds_pk predrv_vgd_pk
.endc
.end
