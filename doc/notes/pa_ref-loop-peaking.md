# pa_ref: beta-multiplier loop gain peaking near 18 MHz

**What failed.** With the core at 20 uA and 40/1 NMOS units, refloop's |T| peaked at 17.8 MHz:
-5.6 dB at tt and -4.7 dB at ss_cold (VDDB 1.62 V) against -10.3 to -11 dB at DC. margin_db
still passed (>= 3 dB) but had lost 5.6 dB, and the rejection of VDDB near 20 MHz fell with it
(to 44.2 dB at tt, 43.0 dB at ff_hot).

**Cause.** MN2's capacitance from gate to source (eight 40/1 units) bypasses Rs at high
frequency, so the degeneration that keeps the positive-feedback loop below unity fades, and
the loop gain climbs towards K times the mirror ratio before the poles of VN and VP take over.

**Fix.** A ~1.8 pF MIM from VP to VDDB makes VP's pole the dominant one, below the frequency
where Rs is bypassed. The peak is now within ~2.5 dB of the DC value: margin_db 7.5-8.0 dB over
the five corners and both VDDB ends (the remaining peak, near 4 MHz, comes from the VCN and VCP
bypass poles).
