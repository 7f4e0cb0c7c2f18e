* pa_load: inverse class-F load at M2's drain and the match to 50 ohm.
*
* D --LX-- P with P shorted at 2f0 by a series trap, so LX and the drain capacitance (0.92 pF
* with pa_pcell and wires, M2 at 2000 um) form the 2f0 open while LX carries only the load's f0
* current; a series 3f0 trap at D; the DC feed LF enters at P and is the f0 match's shunt coil;
* CS is the DC block and, with CO, the rest of the match (doc/notes/load-topology.md).
* Values from design/loadnet.py's corner search. The MIM corners (+11.5% at ss, -11% at ff) turn
* Z(f0) by about +-12 degrees and detune both traps, so the network is centred on them rather than
* on tt; Ropt is ~66-69 ohm at ss and ~80-85 ohm at tt and ff (doc/notes/load-corners.md).
.subckt pa_load VDDPA D RFOUT VSS
* 3f0 trap
* L3 2.75 nH with 0.149 pF: a smaller L3 shorts 3f0 better at the cap corners, but C3 loads
* the 2f0 open by 9/5 C3 and costs f0 efficiency
XL3 D T pa_coil L=2.75n F=7.2e9
* C3 as two MIMs in series (0.298 pF each), so that each sees half of D's swing
XC3A T M3 sky130_fd_pr__cap_mim_m3_1 w=12.06 l=12.06
XC3B M3 VSS sky130_fd_pr__cap_mim_m3_1 w=12.06 l=12.06
* balancing: 2 x ~50 kohm, holds M3 at half the DC (18 uA from VDDPA)
XR3A T M3 VSS sky130_fd_pr__res_high_po w=0.35 l=54
XR3B M3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=54

* 2f0 open
* LX 1.31 nH resonates the drain capacitance and the 3f0 trap's 2f0 capacitance with P shorted
XLX D P pa_coil L=1.31n F=4.8e9
* 2f0 trap at P: 0.155 nH with 2.94 pF; a short trap coil keeps P's 2f0 residue small
XLPT P Q pa_coil L=0.155n F=4.8e9
XCPT Q VSS sky130_fd_pr__cap_mim_m3_1 w=38.16 l=38.16

* feed and match
* LF 0.89 nH: DC feed (0.9 ohm, plus 2.6 ohm in LX) and the shunt L of the match
XLF VDDPA P pa_coil L=0.887n F=2.4e9
* CS 15 pF (4 x 3.74 pF): DC block, -4.4 ohm at f0
XCS P RFOUT sky130_fd_pr__cap_mim_m3_1 w=43.1 l=43.1 m=4
* CO 0.42 pF: shunt C of the match at RFOUT
XCO RFOUT VSS sky130_fd_pr__cap_mim_m3_1 w=14.35 l=14.35
XW D P RFOUT VSS pa_load_wires
.ends pa_load
