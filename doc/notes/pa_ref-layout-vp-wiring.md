# pa_ref layout: rejection of VDDB lost to VP's wiring

**What failed.** The first clean layout of pa_ref gave rejection_db 41.3 dB in the psrr bench at
tt (VDDB 1.8 V), against 48.6 dB on the schematic with its estimated wire loads and 50.8 dB with
none. The loss was all above ~300 kHz (at 2 MHz the VG1 ripple was -43.3 dB against -51.9 dB),
so it came from capacitance, not from the extracted devices (DC figures agree to 0.1%).

**Cause.** Every net ran on met2 tracks at 0.5 um pitch to a met3 spine at the far right, with
the spine lines in no useful order and the VP bypass MIM at the bottom of the cap column, so
VP's spine line ran the block's full height over the substrate. VP collected ~100 fF to nodes
other than VDDB (VSS, VG1, the mirror drains), where the estimate had 17 fF. As the note
pa_ref-psrr-gate-line.md explains, any capacitance from VP to a node that does not follow VDDB
turns into VG1 ripple. Removing the extracted capacitors one group at a time in the psrr deck
showed VP's share at ~2.5 dB, the NMOS gate lines' at ~1.5 dB and VG1's own at ~0.8 dB.

**Fix.** VP's wiring was moved where it faces VDDB or nodes that follow it, and VG1's where it
faces VSS:
- VP's spine line sits between those of VCP and VDDB (both follow VDDB above VP's pole), and
  VG1's at the edge beside VSS. Tracks are at 0.8 um pitch and spine lines at 1.5 um.
- CVP is at the top of the cap column, beside the PMOS rows, so VP's spine line is short.
- One nwell lies under the mirror row, the channel above it, the part of the channel below it
  from VCP's and VP's tracks up, and the spine lines of VCP, VP and VDDB. n-taps on VDDB's spine
  line tie the spine's part. VG1's and VN's tracks under the mirror row stay over the substrate.
- MNC2 and MK, the NMOS devices on VP, sit at the spine's end of their row.
- Ports are labelled at the spine's foot, so VG1's spine line ends below the PMOS rows.

VP to VSS fell from 21 to 10 fF and VG1 to VDDB from 8 to 4 fF. rejection_db is now 46.3-47.6 dB
at tt and ss_cold and 45.1-46.1 dB at ff_hot over both VDDB ends (49.4-51.7 dB on the schematic
without wire loads), so the 40 dB row and the 45 dB worst-case budget are both met, the latter
by 0.1 dB at ff_hot with VDDB at 1.62 V. What is left is mostly inside the devices (li columns
beside the gate fingers couple each drain to its gate line, ~6 fF for MPCR) and VP's wire from
the NMOS row to the spine. Two trials gave nothing: nwell strips under VP's own tracks alone
(45.6 dB at tt, VDDB 1.62 V, against 45.9 dB with the shared nwell of the time), and drain straps
0.5 um further from the gate bars (no change).

The psrr figures of the drawn block come from `signoff sim` on a scratch copy of
signoff/pa_ref.toml (signoff/scratch_psrr.toml, not kept) whose bench is benches/psrr.sp and
whose row is the psrr row, at tt, ss_cold and ff_hot with `--at vddb=1.62,1.92`.
