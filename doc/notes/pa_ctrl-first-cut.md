# pa_ctrl, first cut: what failed on the way

Files: `rtl/pa_ctrl.sv`, `rtl/build.mk`, `tests/rtl/tb_pa_ctrl.sv`, `cells/pa_ctrl_io.spice`,
`benches/ctrl_cosim.sp`, `signoff/scratch_ctrl.toml`.

## $ROOT in a cell is not expanded
- Seen: with `sim_args=["$ROOT/build/rtl/pa_ctrl.vvp"]` inside `cells/pa_ctrl_io.spice`, the run
  folder's `cells.spice` kept the text as it stands; ngspice lowercased it, Icarus printed
  `$root/build/rtl/pa_ctrl.vvp: Unable to open input file`, d_cosim warned of 4/0 inputs and
  3/0 outputs, and the run was void.
- Cause: `signoff sim` rewrites `$ROOT/...` only in a deck's d_cosim `sim_args`: it links the
  file into the run folder (`cosimNN -> /work/main/build/rtl/pa_ctrl.vvp`) and names the link
  (`sim_args=["./cosimNN"]`). Cells are copied unchanged.
- Fix: the model `pa_ctrl_vvp` is one line in each deck that uses `pa_ctrl_io`
  (`.model pa_ctrl_vvp d_cosim simulation="ivlng" delay=500p sim_args=["$ROOT/build/rtl/pa_ctrl.vvp"]`);
  the cell instantiates it by name. The cell's header gives the line.

## Timestep too small with a 50 ps tran step
- Seen: `tran 50p 9.7u` stopped at 0.96875 us (the 31st clock edge), `timestep = 6.25e-23`,
  trouble with node `vddb#branch`. No output of the logic switches at that edge.
- Tried: the clock's gating B source replaced by the plain pulse source, and the 1 ohm supply
  resistance made 1 mohm: both still stopped there. `tran 20p` and `tran 100p` ran the whole
  deck; 25 ps, 40 ps, and 50 ps with a 20 ps maximum step ran past that point.
- Cause: not isolated; a breakpoint of the clock source and an XSPICE event within round-off
  of each other is the likely one.
- Fix: `tran 20p 9.7u`. Decks that run pa_ctrl_io (onoff) may meet the same stop.

## Input edges on clock edges
- Seen: EN rising at 5.0 us, on a clock edge (160 x 31.25 ns), gave BIAS_EN 94.6 ns after EN
  (three periods) where the same step between edges gives 84.6 ns.
- Cause: both bridges see their crossing in the same instant and the order decides whether
  the first edge catches EN; a real race, not a fault, but it makes a figure depend on it.
- Fix: every input edge of the deck lies off k x 31.25 ns.

## Multi-corner call of signoff sim
- Seen: `signoff sim signoff/scratch_ctrl.toml ctrl_cosim --corner ss_cold,ff_hot` stops with
  `SIGNOFF ERROR: the deck of bench ctrl_cosim never uses {vdd}` (the logic has no VDDPA).
  One corner a call runs (ss_cold and ff_hot were run so, each in its own `--out` folder).
- Fix: none needed for the scratch configuration; a row on this bench gives the reason there.

## Icarus 13: $isunknown
- Seen: `$isunknown({a, b})` of two known `logic` variables returned 1, so the bench's first
  no-unknown check failed with all outputs at 0.
- Fix: the bench tests `(^{BIAS_EN, DRV_EN, READY}) !== 1'bx` instead.

## ngspice .control: double substitution
- Seen: `if $&$v < 0` in a `foreach` loop gave `Error: &: no such variable`.
- Fix: `if $v < 0` (the expression reads the vector that `$v` names).

## Power-up state in d_cosim (not a failure; kept in mind)
Icarus puts 0 on the inputs before the design's processes start, so a deck that holds RST_N at
0 from t = 0 gives no RST_N edge: the flops stay unknown (the outputs read VDDB/2 through the
bridges) until the first clock edge with RST_N low resets them. Decks hold RST_N low across a
few clock edges; `ctrl_cosim` reads the outputs from 5 ns on (reset_out_max_v).
