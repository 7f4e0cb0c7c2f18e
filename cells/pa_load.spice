* pa_load: inverse class-F load at M2's drain and the match to 50 ohm.
* LX from D to P, which a series trap shorts at 2f0, makes the 2f0 open with the drawn cell's
* 1.17 pF at D (doc/notes/load-topology.md). Centred on the MIM corners, which turn Z(f0) by about
* +-12 degrees and detune both traps: Ropt ~65 ohm at ss, 77 at tt and ff (doc/notes/load-retune.md).
.subckt pa_load VDDPA D RFOUT VSS
* 3f0 trap
* L3 3.25 nH with 0.135 pF: a small C3 keeps its 9/5 C3 off the 2f0 open, and L3 is set between
* the cap corners, where the trap detunes most
XL3 D T pa_coil L=3.25n F=7.2e9
* C3 as two MIMs in series (0.27 pF each), so that each sees half of D's swing
XC3A T M3 sky130_fd_pr__cap_mim_m3_1 w=11.46 l=11.46
XC3B M3 VSS sky130_fd_pr__cap_mim_m3_1 w=11.46 l=11.46
* balancing: 2 x ~50 kohm, holds M3 at half the DC (18 uA from VDDPA)
XR3A T M3 VSS sky130_fd_pr__res_high_po w=0.35 l=54
XR3B M3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=54

* 2f0 open
* LX 0.93 nH resonates the drain capacitance and the 3f0 trap's 2f0 capacitance with P shorted
XLX D P pa_coil L=0.926n F=4.8e9
* 2f0 trap at P: 0.70 nH with 1.40 pF; a larger CPT shorts P better at 2f0 but its f0
* susceptance, which LF cancels, moves Z(f0) with the MIM corner
XLPT P Q pa_coil L=0.702n F=4.8e9
* CPT as two MIMs in series (2.8 pF each): Q carries VDDPA and its 2f0 swing, and alone one
* MIM saw 5.09 V when DRV_EN rose (onoff, ff_cold, VDDB 1.92)
XCPTA Q MQ sky130_fd_pr__cap_mim_m3_1 w=37.33 l=37.33
XCPTB MQ VSS sky130_fd_pr__cap_mim_m3_1 w=37.33 l=37.33
* balancing: 2 x ~50 kohm, holds MQ at half the DC
XRPA Q MQ VSS sky130_fd_pr__res_high_po w=0.35 l=54
XRPB MQ VSS VSS sky130_fd_pr__res_high_po w=0.35 l=54

* feed and match
* LF 1.21 nH: DC feed (1.2 ohm, plus 1.9 ohm in LX) and the shunt L of the match
XLF VDDPA P pa_coil L=1.214n F=2.4e9
* CS 6.3 pF (4 x 1.6 pF): DC block and the match's series C, -10.5 ohm at f0
XCS P RFOUT sky130_fd_pr__cap_mim_m3_1 w=28.01 l=28.01 m=4 mult=4
* CO 0.05 pF: shunt C of the match at RFOUT, beside the pad's wire
XCO RFOUT VSS sky130_fd_pr__cap_mim_m3_1 w=5.05 l=5.05
XW D P RFOUT VSS pa_load_wires
.ends pa_load
