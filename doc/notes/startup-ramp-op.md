# startup: the supply ramp began from a powered operating point

**What failed.** With pa_boost in the core, the startup bench took VG2's intended state from an
operating point, where a pump does not pump, so settle_us read the whole window (5 us) at
ss_cold and ss_hot. Reading the deck again for that, ngspice's log also said "dc value used for
op instead of transient time=0 value" for both rails: the sources were `DC {vddb} PWL(0 0 1u
{vddb})`, and the transient's operating point took the DC value. So the "ramp from 0" began from
the reference already on (the operating point that .nodeset guides), with the rails dropped to
0 V at the first step and ramped back. The charged nodes made start-up easier than from dead
rails. The same was true of ref_startup (pa_ref.toml) and of the boost bench.

**Cause.** One source served two analyses: its DC value for the intended-state `.op` and its
PWL for the ramp; ngspice uses the DC value for the transient's operating point as well.

**Fix.** The startup bench now runs two transients of the one circuit (so the mismatch draws are
the same). The first holds the rails at their final values (`alter` of the PWL) from the on
state and reads VG1 and VG2 as their means over 1.5-2 us, 16 clock periods: the intended state.
Then `alter` sets both sources' DC values to 0 and restores the ramps, so the judged transient
starts from an operating point with both rails at 0 V. The post script refuses the intended
state unless VG1 >= 0.3 V (the reference on) and VG2 >= 1.95 V (the pump running).
ref_startup keeps its `.op` intended state and sets the DC values to 0 before its transient; the
boost bench's rails are `DC 0`. At ss_cold, VDDB 1.62 the startup bench then gave settle_us 1.92
us (VG2 is the last to settle; `signoff sim signoff/pa.toml startup --corner ss_cold`).
