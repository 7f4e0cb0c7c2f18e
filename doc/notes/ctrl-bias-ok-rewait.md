# pa_ctrl: DRV_EN came back too soon after BIAS_OK was lost

Files: `rtl/pa_ctrl.sv`, `tests/rtl/tb_pa_ctrl.sv`, `benches/ctrl_cosim.sp`.

## What failed
When BIAS_OK fell and came back while BIAS_EN stayed high, DRV_EN returned two to three
periods after BIAS_OK, and the directed bench checked for exactly that (DRV_EN back within four
edges). Run against the old design, the new random bench gives 23556 failures. A dip of BIAS_OK
means the reference's currents have moved, and VG1 and VG2 need the same settling time as after
an enable (~1.2 us) before G1 may swing again. The pre-driver was restarted on a bias that had
not settled.

## Cause
The settling counter `on_cnt` was cleared only while BIAS_EN was low. After a loss it still
stood at N_ON - 1, so DRV_EN rose on the first edge that saw the synchronised BIAS_OK high.

## Fix
A flag `bok_seen` is set by an edge that sees BIAS_EN and the synchronised BIAS_OK both high,
and is cleared with the enables. While it is set, a low synchronised BIAS_OK holds `on_cnt` at
0. The count then starts again on the edge where BIAS_OK's return reaches the synchroniser, and
DRV_EN rises N_ON periods after that edge, which is 41 to 42 periods after BIAS_OK itself.
ctrl_cosim now reads 1303 ns (`drv_rewait_ns`).

A BIAS_OK that is still low from the last off time is not a loss. The reference raises BIAS_OK
about 1 us after BIAS_EN on every enable, so the first wait keeps its timing. DRV_EN rises
N_ON periods after BIAS_EN when BIAS_OK is high by then (`drv_en_delay_ns` and
`drv_en_delay2_ns` are both 1250 ns), and two to three periods after BIAS_OK when it comes
later. onoff's on-window at 2.80-2.90 us depends on this.

ctrl_cosim's sequence after BIAS_OK's return at 3.01 us was moved 42 periods later, so that the
stopped-clock case still finds DRV_EN high. Each input edge keeps its phase against CLK.
