# pa_predrv: split-output first stage left DRV stuck high

**What failed.** The first draft of pa_predrv had one starved self-biased inverter whose output was
split in two (AP for the driving pfet's gate, AN for the driving nfet's gate) by a transmission gate,
so that the driving stage would break before make. Driven with 0 dBm through pa_inmatch at tt, AP and
AN never rose above ~0.5 V: DRV sat at VDDB and G1 moved by 50 mV.

**Cause.** Two things together. The input pair (24 um pfet, 12 um nfet) was far too small for the
~0.4 pF of driving-stage gate it had to slew with only +-0.55 V at IN, and every turn-on edge of the
driving stage had to pass the transmission gate's ~300 ohm into the gate load (tens of ps each). The
node that was pulled down directly won every cycle.

**Fix.** Two stage-1 inverters on IN, INV_P driving AP alone and INV_N driving AN alone, each with its
own input pair sized for its own load (56/24 um for the 160 um pfet's gate, 24/24 um for the 70 um
nfet's gate), and no device in series with the driving stage's gates. Break-before-make comes from
the edges themselves: each inverter's turn-off edge is unstarved (fast) and its turn-on edge is
starved from DBIAS. Seen in benches/predrv_delay.sp: G1 swings ~1.6 V peak-to-peak at tt.
