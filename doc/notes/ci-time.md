# CI over its time budget once the core was extracted

**What failed.** With pa_pcell, pa_ref and pa_decap extracted and the pre-driver on its regulated
rail, `signoff run signoff/pa.toml -j 8` took 27.5 minutes and 201 core-minutes, which with the
build, the tests and the three drawn blocks' own configurations is over the 30 minutes on 8 cores
and 180 core-minutes that CI may take.

**Cause.** Three benches hold almost all of it, each a transient at 2.4 GHz with steps of a few
picoseconds: onoff (ten runs of 3.25 us, 105 core-minutes), pa (35 runs of 500 ns: ten corner
points, five at the corners' own VDDB and twenty mismatch samples, 85) and predrv_push (ten runs,
whose 1 us of settling at 4 ps repeated the pa bench's conditions on a lighter load; 7.5 minutes a
run alone at tt and ss_cold, so ~75 for ten). Each run costs ~1.2-1.9 ms a step with 164 transistor
instances, and the carrier's trapezoid adds four breakpoints a period, after each of which ngspice
shortens the step.

**Changes.**

| change | effect |
|---|---|
| G1's AM/PM, VDR's rejection and VDR's running level read from the pa bench, which has the same rails with the real load; predrv_push reduced to vdr_step (VDR's idle level and a load step, no carrier) | predrv_push's ~75 core-minutes gone; vdr_step has no row, so signoff does not run it in CI |
| onoff's step limit 5 ps -> 10 ps | 15 -> 8 minutes a run alone; Pout in the on-window moved 0.005-0.045 dB, M1's peaks 3 mV, M2's and the MIMs' up to 38 mV (tt VDDB 1.92, ss_cold VDDB 1.62) |
| KLU in pa and onoff | ~10% a run, figures unchanged |
| the carrier's corners rounded (tanh of a sine, same 32 ps 10-90% edges and fundamental) | 125k instead of 139k steps in pa and 386k instead of 486k in onoff, but no shorter runs: 94 and 108 core-minutes in the next whole run |

The pa bench's settling (400 ns) and step (4 ps) were kept. Over 300-400 ns instead of 400-500 ns,
Pout read up to 0.05 dB low and the sideband moved by up to 3.4 dB at the slow corners, and an 8 ps
step read PAE 0.17 points low at ss_cold. With the rounded carrier the sideband figures moved from
-60..-62 dBc to -63..-71 dBc and G1's delay slope from -5..-7 to -2..+2 ps/V, which says that at
these levels (0.1% of modulation) the reading is set by the time grid as much as by the circuit;
both stay far inside their limits.

**The fix that closed it.** 90 of pa_top's 164 transistor instances were the pre-driver's bias
diode and error-amplifier tails, one 2/2 unit each, kept apart so that each drew its own mismatch.
One instance with m= and mult= of the count draws the same mismatch (doc/notes/mismatch-mult.md),
so they became three, and a whole-PA run costs about half: in the next whole run the pa bench's 35
runs took 41 core-minutes (94 before) and onoff's ten 46 (108), with every row's worst at the
corner points as before to the digits printed (the mismatch samples moved); `signoff run
signoff/pa.toml` took 15.6 minutes and 94 core-minutes in all. .ci/run on a clean clone then took 22
minutes and 110 core-minutes (user and system time), within its budget.

**With the model, logic and flow benches.** The model's bench (about 4 core-minutes a corner),
the logic bench, the flow and two more planted faults brought `signoff run signoff/pa.toml` to
18 minutes (1093 s) and .ci/run on a clean clone to 26 minutes (1568 s) and 133 core-minutes,
still within 30 and 180.

## With the charge pump (fourth revision)

**What failed.** The fourth revision added pa_boost to every whole-PA run, a larger pre-driver,
the onoff_stop bench (one run of 5.6 us at ff_hot) and the boost bench (five runs of 20 us
without the carrier). A full `signoff run signoff/pa.toml -j 6` on the revised circuit took 304
core-minutes (user and system time, with other runs sharing the machine).

**Cause.** Measured on the pa bench at tt over 100 ns with 4 ps steps (25,051 steps either way):
29.4 s with pa_boost and 19.9 s with pa_boost replaced by resistors, so the pump's ~45 transistors
(every one thick-oxide) cost about a third of each step. onoff over its first 300 ns at tt took
65.8 s with pa_ctrl in d_cosim and 44.9 s with BIAS_EN and DRV_EN from bench sources, so the
co-simulation and its buffers cost another third of an onoff step. onoff runs at its 10 ps cap
for 3.25 us: ~9.7 minutes a run, ten runs. A 20 ps cap made it slower (more rejected steps).

**Changes.**

| change | effect |
|---|---|
| pa bench steps 4 ps -> 8 ps | 85 s instead of ~155 s a run at ss_hot; Pout +0.001 dB, PAE -0.15 points, sideband and spur within 0.2 dB |
| the model's drive runs 4 ps -> 8 ps, its reference runs 1.0 us and one fewer | ~2 minutes less a corner; model_pout 0.015-0.039 dB |
| startup: the intended state and the judged ramp in one deck of 8 us (was 10 us of judged run alone), KLU | ~24 s a run, 90 runs (80 of them the locked mismatch samples) |
| onoff_stop and the boost bench at the corner's own VDDB | 1 and 5 runs instead of 2 and 10 |
| the drawn blocks' configurations run beside pa.toml in .ci/run | their DRC and LVS fill cores that pa.toml leaves idle |

**Where it stands.** .ci/run on a clean clone of b845a48 with an empty HOME passed (exit 0) in 62
minutes (3722 s) and 297 core-minutes (user and system time) on 8 cores: `signoff run
signoff/pa.toml` took 59 minutes, pa_ref.toml 5, pa_decap.toml 3 and pa_pcell.toml under 1 beside
it. That is over the 28 minutes and 180 core-minutes; it stays on signoff/pending as ci-time.
onoff_stop (one run of ~17 minutes) started last and ran alone with the faults at the end, so the
wall time has a serial tail as well as the total. A 2-core machine would need about 150 minutes,
over CI's 120.

## Attempts after the fourth revision

Each row below was run on the circuit of b845a48 with `signoff sim` in a scratch copy, one
corner at a time (ngspice's `rusage` for steps and seconds), and compared with the clean-clone
CI run of that commit. None was taken into the benches.

| attempt | what was measured | outcome |
|---|---|---|
| `.option bypass=1` (skip a device's evaluation when its terminals have not moved), pa bench | load time 62 -> 47 s a run at ss_hot; at ss_hot, VDDB 1.92, vdr_reject 27.0 -> 3.5 dB, sideband -62.6 -> -42.4 dBc, predrv_dtau 3.6 -> -33 ps/V, Pout 13.565 -> 13.761 dBm | not taken: the regulator's loop reads wrong |
| what makes onoff's steps short | the pa bench over 150 ns at tt: 19,071 accepted and 667 rejected steps, 24.5 s; the same deck with any XSPICE instance added (an adc_bridge on CLK alone, or a lone d_inverter tied to nothing) 26,605 and 9,456, 43-49 s, and with `.option trtol=1` and no XSPICE instance 26,616 and 9,507. ngspice prints "Reducing trtol to 1 for xspice 'A' devices": every deck with pa_ctrl in d_cosim runs at trtol 1. The co-simulation itself costs ~16 us a step (a small RC deck with and without it: 0.55 and 2.3 s for 100k steps) | explains the "third of onoff's step" above: it is the tolerance, not the co-simulation |
| `set xtrtol=7` in onoff (trtol back to 7), 10 ps cap | ff_hot, VDDB 1.92: 423 s to 2.44 us, on course for ~600 s against 647; the EN-low and bias-wait phases (three quarters of the run) already stepped at 8.9 ps against the 10 ps cap. ngspice stopped on "timestep too small" at a breakpoint twice (the clock's fall at 51.875 ns; with the clock as a tanh of a sine, DRV_EN's bridge event at 2.443 us): with steps on the exact cap, the step before a breakpoint came out ~1e-23 s short | not taken: no gain, and the run dies at breakpoints |
| `set xtrtol=7` with a 20 ps cap | ff_hot, VDDB 1.92: 395 s (-39%); Pout in the on-window 15.262 -> 15.232 dBm, m2_vdg_pk 2.610 -> 2.517 V; ss_hot, VDDB 1.62: Pout 13.047 -> 12.940 dBm, under the function row | not taken: the on-window needs the fine steps |
| trtol 1 with a 12 ps cap | ff_hot, VDDB 1.92: 370,908 accepted and 101,575 rejected steps, 704 s against 647 (figures within 3 mV) | not taken: slower; the carrier's edges reject the longer steps |
| trtol 3 with a 20 ps cap; trtol 2 with a 25 ps cap | neither had finished when the 10 ps run above finished (9 minutes); stopped | not taken |
| pa bench cap 8 -> 12 and 16 ps | ss_hot, VDDB 1.62: 74.6 and 73.6 s against 89 s; Pout 13.036 and 12.991 against 13.062 dBm | not taken: Pout's margin there is 0.06 dB |
| onoff_stop cap 10 -> 20 ps, the carrier faded out 0.35 us after EN falls | ff_hot: 1035 s of ngspice time against 1151 s in CI; figures within 2 mV; with the carrier kept and the 20 ps cap, 1483 s from start to end of `signoff sim` against 1237 s for the faded carrier | not taken: 10% of one run, and the late off window loses its carrier |
| startup's clock as a tanh of a sine (no breakpoints) | ss_cold, VDDB 1.62: 18 against 23 s alone, but 23 s a run with eight runs at once; settle_us within 0.01 us at the corner points, and 1.934 -> 1.969 us in ss_cold VDDB 1.92 sample 13 | not taken: the gain was not shown under load and the margin to 2 us halved |

**Where this leaves CI.** In CI's run of b845a48, onoff's ten runs took 113 core-minutes at the
10 ps step that their on-window needs (with ngspice's trtol of 1 for XSPICE decks), the pa bench's
35 runs 66, startup's 90 44 and the model 19: ~240 core-minutes before onoff_stop, the boost bench, the faults, the drawn blocks and the build. The bench and
corner counts of onoff, pa and startup are the specification's locked rows. The budget is out
of reach with these benches on this machine; ci-time stays on signoff/pending with the last
clean-clone figures, 62 minutes and 297 core-minutes.

pa_pcell.toml's 9 seconds in CI's run of b845a48 (read from build/ci/pa_pcell.log): DRC 8 s, LVS 1 s, PEX 1 s and
its one bench 2 s, on a cell of two transistors; pa_ref.toml took 322 s, its checks running at
once and ending between 141 s (DRC, PEX) and 165 s (its fault).

**The run after these attempts.** .ci/run on a clean clone of 86fdbbd (circuits as in b845a48;
docs, notes and one comment changed) with an empty HOME passed (exit 0) in 83 minutes (4962 s)
and 392 core-minutes (user and system time), with every figure of the results table equal to
the digits printed. Every bench took 1.2-1.4 times as long as in the run of b845a48 (onoff's ten
runs 161 core-minutes against 113, the pa bench's 35 runs 82 against 66, onoff_stop 1614 s
against 1151 s alone on the machine), so this machine's speed varies between runs by that much.
onoff_stop again started last among the benches (41 minutes in, after every bench with a locked row
had started) and ran alone for most of its 27 minutes, before the faults' 8 minutes.

**The run of 868de1e.** .ci/run on a clean clone with an empty HOME took 54 minutes (3222 s),
51 of them in signoff/pa.toml; its user and system time were not measured. It ended with exit 1
on a pending row (pout_mc) under which nothing failed any more. onoff now also writes pa_ref's
22 nets for the row ref_stress.

**The run of fe7022d.** .ci/run on a clean clone with an empty HOME passed (exit 0) in 55 minutes
(3325 s) and 265 core-minutes (user and system time from /usr/bin/time), 53 of the minutes in
signoff/pa.toml. Its results table equals that of 868de1e's run.

**The run of b5c0e1e.** .ci/run on a clean clone with an empty HOME passed (exit 0) in 58 minutes
(3461 s) and 281 core-minutes (user and system time from /usr/bin/time), 55 of the minutes in
signoff/pa.toml. It adds the bench bias_pulse, whose ten runs of 0.8 us took about 30 s each
(from the times of their files).

**The run of f166899.** Circuits as in b5c0e1e, with comments and documents changed. .ci/run on
a clean clone with an empty HOME passed (exit 0) in 58 minutes (3492 s) and 287 core-minutes,
and its spec/values.csv equals that of b5c0e1e's run.

**The run of 0652cc5.** .ci/run on a clean clone with an empty HOME took 59 minutes (3555 s) and
286 core-minutes (user and system time from /usr/bin/time), 56 of the minutes in signoff/pa.toml.
bias_pulse now also writes pa_ref's nets and VDDB's current. The run ended with exit 1 on pout_mc,
whose worst sample the added pa_ref devices redrew (doc/notes/pout-mc-ss-hot.md); the row is on
signoff/pending again.

**The runs of 3092be7 and 6081b17.** Circuits and benches as in 0652cc5, with documents, the
pending list and .ci/run's disk check changed. .ci/run on a clean clone with an empty HOME passed
(exit 0) in 63 minutes (3782 s) and 314 core-minutes on 3092be7, and in 55 minutes (3306 s) and
270 core-minutes on 6081b17, 53 of them in signoff/pa.toml; both spec/values.csv equal that of
0652cc5's run. Their build/ took 9.3 GB on disk; a run of 3092be7 on a disk with 4 GB free
stopped part-way.

**The runs of 2ca4e6a and 1757e88.** They change documents only. .ci/run on a clean clone with
an empty HOME passed in 53 minutes (3207 s) and 259 core-minutes on 2ca4e6a, and in 55 minutes
(3278 s) and 264 core-minutes on 1757e88, with spec/values.csv equal to that of 0652cc5's run.

**The run of 551725c.** It adds the bench edge_crest, five runs of 4.4 us at VDDB 1.92, each
about 12 minutes. .ci/run on a clean clone with an empty HOME was stopped after 93 minutes, in
the planted faults of signoff/pa.toml, whose rows had taken 87 minutes. onoff_stop's ff_hot run
had hit its 30 minute time-out after 27 minutes of CPU, and the pout_mc pending row had nothing
failing under it, so the run would have failed. edge_crest's runs started last, 59 minutes in,
beside onoff_stop. That ff_hot run took over 32 minutes of CPU alone on a core (`signoff sim` on
df54de5), so onoff_stop now has 60 minutes.
