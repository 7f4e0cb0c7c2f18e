* pa_inmatch: input L-match of the PA, 50 ohm (RFIN) onto the pre-driver input IN (R5).
* RFIN -> CDC (DC block) -> LS (series coil) -> IN; CSH shunt MIM at IN; RSH res_high_po
* from IN to VSS through the AC-coupling MIM CAC. RSH fixes the resistance the match sees
* (it does not move with drive) and holds IN to about +-0.6 V at 0 dBm; the pre-driver's
* input capacitance is part of the shunt C.
.subckt pa_inmatch RFIN IN VSS
* CDC: DC block, 3 pF (2 x 27.4 um square MIM), -22 ohm at 2.4 GHz, absorbed into LS's reactance;
* small, so that IN's coupling caps (CDC, CAC) settle with the pre-driver's self-bias in ~55 ns.
XCDC RFIN N1 sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4 m=2 mult=2
* LS: 5.9 nH (89 ohm): the L-section's series reactance (Q = sqrt(R/50 - 1) ~ 1.6 for R ~ 180 ohm at IN)
* plus CDC's; Q 15 (5.9 ohm series).
XLS N1 IN pa_coil L=5.9n F=2.4e9
* CSH: 0.45 pF (15 um square MIM), the L-section's shunt C together with the pre-driver's ~0.15 pF.
XCSH IN VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* RSH: ~200 ohm res_high_po (w 5.73 l 2.2: 59 ohm head + 139 ohm body), wide for ~3 mA peak RF current.
XRSH IN N2 VSS sky130_fd_pr__res_high_po w=5.73 l=2.2
* CAC: 3 pF AC coupling of RSH (-22 ohm at 2.4 GHz, part of the shunt branch), keeps RSH out of the
* pre-driver's DC self-bias.
XCAC N2 VSS sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4 m=2 mult=2
XW RFIN N1 IN N2 VSS pa_inmatch_wires
.ends pa_inmatch
