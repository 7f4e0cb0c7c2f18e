# pa_predrv: MNDUM, MPOFF and MPOFM over 1.95 V with an enable edge on VDDB's crest

**What failed.** VDDB's rated 20 mV, 20 MHz tone is asynchronous to the enables, so an edge of
BIAS_EN or DRV_EN can fall on the tone's crest. The bench edge_crest (pa_top, core extracted,
VDDB 1.92 V with the tone, BIAS_EN and DRV_EN each from a buf_2 on VDDB, every enable edge on a
crest, no carrier) reads every thin device of the pre-driver and of pa_ref. On 1757e88 it gave
1.9534-1.9571 V at the five corners (ss_hot worst), MNDUM's Vgs at DRV_EN's rise, and 1.951 V
across MPOFF and MPOFM at BIAS_EN's rise (tt), against 1.95 V. onoff and bias_pulse start the
tone at one phase, and their edges fall near its trough or its mean, so predrv_stress and
predrv_pulse_stress read 1.942 and 1.946 V.

**Cause.** VDDB's crest already puts 1.94 V across a device that spans it, so any kick over
10 mV takes it past the rating.
- DRV_EN's 100 ps rise kicks ENB, the output of the thick inverter MPI/MNI, ~20 mV over VDDB
  through the inverter's gate-drain capacitance before it switches. MNDUM's gate is ENB.
- BIAS_EN's buffer pulls the pin ~11 mV under VSS at the start of its rise through its own
  gate-drain capacitance. MPOFF's and MPOFM's gates took the pin directly.

**Fix.** Each step was run with edge_crest at ss_cold and ff_cold, VDDB 1.92 (`signoff sim`,
core extracted). The pins' own overshoot is the largest voltage across the buf_2's output
devices; it was 1.9901 and 1.9906 V on DRV_EN and 1.9522 and 1.9489 V on BIAS_EN.
1. **An RC before the thick inverter, as on BIAS_EN.** DRV_EN reached MPI and MNI through
   10 kohm and 0.2 pF, and MPOFF and MPOFM took BJ. The pre-driver gave 1.9485 and 1.9476 V, but
   the pin lost the inverter's gate load, and DRV_EN's overshoot rose to 2.0021 and 1.9964 V.
   BIAS_EN's rose to 1.9529 and 1.9493 V.
2. **A heavier RC.** 1 kohm into 2 pF kept the pre-driver within 1.9485 V and lowered DRV_EN's
   overshoot to 1.9793 and 1.9667 V, by putting 2 pF behind 1 kohm on pa_ctrl's output (its
   constraints take 0.1 pF) and slowing the pin's edges to ~5 ns. 2 kohm into 1 pF on both pins
   gave 1.9439 and 1.9426 V, DRV_EN 1.9887 and 1.9782 V, and BIAS_EN 1.9524 V at ss_cold, still
   over its 1.9522 V. Neither was taken.
3. **Capacitance on ENB.** DRV_EN takes the inverter directly again, and a 0.8 pF MIM (CENB)
   sits beside MNDUM's ~0.2 pF of gate. The kick on ENB is under 3 mV, MNDUM holds 1.9386 and
   1.9393 V, and DRV_EN's overshoot is 1.9901 and 1.9905 V, as before. ENB falls in 6-10 ns.
   With MPOFF and MPOFM still on BJ, BIAS_EN's overshoot was 1.9529 and 1.9493 V.
4. **The pin's load kept.** A 2 um square MIM (CBE, ~12 fF) on BIAS_EN stands for the gates that
   left it: BIAS_EN 1.9517 and 1.9485 V. Thick MPOFF and MPOFM on the pin (22/0.5 and 6/0.5, the
   thin devices' current at ss_cold) gave 1.9493 and 1.9468 V. They were not taken, because how
   fast they lift the pass gate at the disable was not run. Steps 3 and 4 are the design now.

**Figures now** (`signoff sim` of 551725c, VDDB 1.92, core extracted; CI's run of 551725c
gives the same edge_crest figures).
- edge_crest: the pre-driver 1.9451-1.9482 V (ss_cold worst, MBX's Vgs as BENB is kicked at
  BIAS_EN's rise), against 1.9534-1.9571 V on 1757e88. The reference is unchanged at
  1.9437-1.9486 V (MI2N at ff_cold, where BIAS_OK's fall lands on the crest).
- The pins' buf_2 output devices: DRV_EN 1.9870-1.9944 V (1.9870-1.9945 before), BIAS_EN
  1.9473-1.9517 V (1.9478-1.9522 before).
- onoff at ss_cold: the pre-driver 1.9410 V (1.9411 before), DRV_EN's pin 1.9770 V, the same as
  before.
- bias_pulse at ff_cold and ss_cold: 1.9459 and 1.9434 V.
