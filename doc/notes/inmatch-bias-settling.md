# pa_inmatch with pa_predrv: IN's bias walked off under drive, and settled in microseconds

**What failed.** With 10 pF DC-block and AC-coupling MIMs in pa_inmatch and a 30 k self-bias resistor
in pa_predrv, the stage-1 output sat low for the whole of a 30 ns transient: IN's mean had moved from
its operating point (0.85 V) to ~1.1 V within a few ns of the carrier's start.

**Cause.** IN's cluster of nodes (IN, the node between CDC and the coil, the node between RSH and CAC)
has no DC path but the pre-driver's feedback resistor. Under a +-0.55 V swing the stage-1 gates'
charge is strongly non-linear (Miller charge near the trip point), so charge conservation moves IN's
mean voltage at once; the self-bias loop pulls it back only with its own time constant, which was
Rf x (CDC + CAC + ...) ~ 30 k x 20 pF = 600 ns. Any bench (and the whole-PA bench, R11) would have to
settle for several microseconds at 2.4 GHz.

**Fix.** CDC and CAC cut to 3 pF each (-22 ohm each at 2.4 GHz, absorbed into the coil and the shunt
branch of the L-section), and the self-bias resistors cut to ~8.5 k total (RFA, RFB ~11 k each in
parallel, RFC ~3 k). Their RF current stays below 0.2 mA against RSH's ~3 mA. The loop's RC is now
~55 ns (with a loop gain of ~12 it crosses unity near 30 MHz, benches/drvloop.sp); benches/predrv_delay.sp
runs 300 ns before it measures.
