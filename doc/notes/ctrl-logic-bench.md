# pa_ctrl's logic bench: what failed on the way

Files: `tests/rtl/tb_pa_ctrl_rand.sv`, `tests/rtl/tb_pa_ctrl_reset.sv`,
`tests/rtl/logic_bench.py`, `tests/test_logic_bench.py`.

The command bench `logic` runs the random bench in Icarus and in Verilator and the reset test
in Icarus. It prints `failures` and `reset_unknown`. The random bench drives EN, RST_N and
BIAS_OK from a xorshift stream of its own, so both simulators see the same stimulus. There are
four seeds of 50000 cycles each, and the directed cases follow them. A model in the bench keeps
every state the design may be in. Where an input changes within 500 ps of a clock edge, it
branches on whether that edge caught the change. Every sample after an edge and after each
input change must match one of the states. The model leaves out no sample. In the fixed design
about 570 samples a simulator had more than one outcome allowed.

## Verilator applied an asynchronous clear late
- Seen: the random bench gave 48 failures in Verilator and none in Icarus. In each, EN fell in
  the same time step as a clock edge, entered after a `#0`. Verilator applied the clear of
  `en_sync` (and of BIAS_EN) only when the bench's next time step began, 505 ps later.
- Cause: Verilator 5.046 with `--timing` did not wake the flops on the negedge of
  `run_arst_n` that came after the `#0` in the same time step. The design clears at once in
  Icarus and in the ngspice runs.
- Fix: the bench puts the change in after the edge as a nonblocking assignment, so that the
  edge's flops sample first. Both simulators then clear in the same time step.

## Icarus 13 crashed in a function of the model
- Seen: `vvp` stopped with a segmentation fault in `of_RET_VEC4` before the first edge.
- Cause: automatic functions that initialise a packed struct in its declaration
  (`model_t n = s;`) or return from inside a `case`.
- Fix: the model's functions declare first, assign after, and return once.

## A comment that Verilator read as a pragma
- Seen: `%Error-BADVLTPRAGMA` on the bench's opening comment.
- Cause: a comment line that began with the word Verilator.
- Fix: the comment was worded so that no line begins with it.

## Checks of the bench itself
With the product's design, both simulators give 0 failures and the reset test 0 unknown samples
in 1360. We applied slips to copies of `rtl/pa_ctrl.sv` and ran the Icarus random bench on each:
an off-by-one in the off-time compare (893 failures), the BIAS_OK or EN synchroniser one flop
short (1758, 462), the reset synchroniser one flop short (63), DRV_EN not gated by BIAS_OK
(1616), the settling wait one period short (1283), READY without BIAS_OK (1177), no new wait
after a loss (23556) and EN left out of the asynchronous clear (50122). One slip gave 0,
holding the off-time counter only while EN and BIAS_EN are both high. It behaves exactly as the
design, because BIAS_EN high implies EN high at every edge. The reset test counted 1028 unknown
samples when the enables' clear was taken from EN alone, and it counts a copy that never turns
on as a failure. The first slip is the planted fault `tests/faults/ctrl_off_min_short.patch`.
