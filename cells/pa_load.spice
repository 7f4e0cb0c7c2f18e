* pa_load: inverse class-F load at M2's drain and the match to 50 ohm.
*
* D --LX-- P with P shorted at 2f0 by a series trap, so LX and the drain capacitance (0.92 pF
* with pa_pcell and wires, M2 at 2000 um) form the 2f0 open while LX carries only the load's f0
* current; a series 3f0 trap at D; the DC feed LF enters at P and is the f0 match's shunt coil;
* CS is the DC block and, with CO, the rest of the match (doc/notes/load-topology.md).
* Values from design/loadnet.py's corner search. The MIM corners (+11.5% at ss, -11% at ff) turn
* Z(f0) by about +-12 degrees and detune both traps, so the network is centred on them rather than
* on tt; Ropt is ~58-61 ohm at ss and ~67-71 ohm at tt and ff (doc/notes/load-corners.md).
.subckt pa_load VDDPA D RFOUT VSS
* 3f0 trap
* L3 2.20 nH with 0.20 pF: a smaller L3 shorts 3f0 better at the cap corners, but C3 loads
* the 2f0 open by 9/5 C3 and costs f0 efficiency
XL3 D T pa_coil L=2.20n F=7.2e9
* C3 as two MIMs in series (0.40 pF each), so that each sees half of D's swing
XC3A T M3 sky130_fd_pr__cap_mim_m3_1 w=14.01 l=14.01
XC3B M3 VSS sky130_fd_pr__cap_mim_m3_1 w=14.01 l=14.01
* balancing: 2 x ~50 kohm, holds M3 at half the DC (18 uA from VDDPA)
XR3A T M3 VSS sky130_fd_pr__res_high_po w=0.35 l=54
XR3B M3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=54

* 2f0 open
* LX 1.0 nH resonates the drain capacitance and the 3f0 trap's 2f0 capacitance with P shorted
XLX D P pa_coil L=1.005n F=4.8e9
* 2f0 trap at P: 0.54 nH with 1.75 pF; a larger CPT shorts P better at 2f0 but its f0
* susceptance, which LF cancels, moves Z(f0) with the MIM corner
XLPT P Q pa_coil L=0.539n F=4.8e9
XCPT Q VSS sky130_fd_pr__cap_mim_m3_1 w=29.45 l=29.45

* feed and match
* LF 1.19 nH: DC feed (1.2 ohm, plus 2.0 ohm in LX) and the shunt L of the match
XLF VDDPA P pa_coil L=1.192n F=2.4e9
* CS 20 pF (4 x 5 pF): DC block, -3.3 ohm at f0
XCS P RFOUT sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85 m=4
* CO 0.25 pF: shunt C of the match at RFOUT
XCO RFOUT VSS sky130_fd_pr__cap_mim_m3_1 w=11.05 l=11.05
XW D P RFOUT VSS pa_load_wires
.ends pa_load
