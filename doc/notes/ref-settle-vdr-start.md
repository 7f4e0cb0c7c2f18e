# VG1 settled 2.16 us after the ramp at ss_cold: VDR's start reached it through DRV and Cc

**What failed.** With the core extracted, startup gave ref_settle 2.16 us at ss_cold with VDDB
1.62 V against 2.0 us, and 29 of the 80 mismatch samples were over (worst 2.30 us). The
reference itself was up by ~1.5 us. VG1 then rose by 35 mV (5%) between 1.6 and 1.9 us and took
until 2.16 us to come back within 1%.

**Cause.** While DRV_EN is low, DRV is held at VDR/2 by a divider from VDR. VDR comes up only
after the regulator's amplifier has pulled the pass gate down from VDDB, which its tails did at
~2 V/us, so at ss_cold VDR rose at ~1.7 us, 0.6 us after DBIAS. DRV followed it by 0.7 V with the
divider's ~0.1 us lag, and that step went through Cc and Rg into VG1. VDR also overshot to
1.55 V and settled back through the loop's slow regime, which kept DRV moving.

**Attempts** (startup's netlist at ss_cold, VDDB 1.62, nominal sample; ref_settle):

| change in pa_predrv | ref_settle (us) |
|---|---|
| none | 2.156 |
| divider's top on RT (VDDB switched by BIAS_EN) instead of VDR | 2.012; DRV was clamped by MPD's drain junction to ~0.4 V while VDR was low, and then moved with VDR anyway |
| divider 4 x weaker (2 x 160 squares) | 2.163 |
| divider 4 x stronger (2 x 10 k) | 2.001 |
| tails doubled (40 units a side) | 1.968 |
| CFF 0.5 pF across the sense divider's upper leg | 2.158 |
| CFF and the stronger divider | 2.002 |
| CFF, the stronger divider and the doubled tails | 1.821 |

**Fix.** The last row is kept: VDR starts ~0.1 us earlier, and DRV follows it closely, so the
kick into VG1 comes sooner and is over sooner. `signoff sim signoff/pa.toml startup regloop` on
the extracted core then gave ref_settle 1.19-1.82 us over the ten corner points, ref_settle_mc
1.92 us worst of 80 samples, and reg_loop 59.3-66.9 degrees. The margin under mismatch is
0.08 us. A larger step would be to hold DRV from a node that is up when BIAS_EN rises without
forward-biasing MPD's drain while VDR is still low.
