* pa_load: inverse class-F load at M2's drain and the match to 50 ohm (doc/notes/load-merged-feed.md).
.subckt pa_load VDDPA D RFOUT VSS
* 3f0 trap
* L3 set between the cap corners in loadz: the MIM shift detunes the trap most
XL3 D T pa_coil L=2.18n F=7.2e9
* C3 0.21 pF as two MIMs in series, so that each sees half of D's swing
XC3A T M3 sky130_fd_pr__cap_mim_m3_1 w=14.40 l=14.40
XC3B M3 VSS sky130_fd_pr__cap_mim_m3_1 w=14.40 l=14.40
* balancing: 2 x ~50 kohm, holds M3 at half the DC (18 uA from VDDPA)
XR3A T M3 VSS sky130_fd_pr__res_high_po w=0.35 l=54
XR3B M3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=54

* 2f0 open
* LX resonates the drain capacitance and C3's share at 2f0 with P shorted
XLX D P pa_coil L=0.519n F=4.8e9

* feed, 2f0 trap and the match's shunt L
* L2 || C2 resonates near 1.3 f0, so at 2f0 it is the capacitance that cancels L1 and shorts P,
* and at f0 the branch is the match's shunt coil. It also carries the drain's DC (3.6 ohm with LX).
XL1 P N pa_coil L=0.853n F=4.8e9
* L2 rated at f0, where it carries the feed's and the match's current
XL2 N VDDPA pa_coil L=0.805n F=2.4e9
XC2 N VDDPA sky130_fd_pr__cap_mim_m3_1 w=40.58 l=40.58

* match and DC block
* CS 14.4 pF (4 x 3.6 pF): -4.6 ohm at f0
XCS P RFOUT sky130_fd_pr__cap_mim_m3_1 w=42.32 l=42.32 m=4 mult=4
XCO RFOUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.15 l=6.15
XW D P N RFOUT VSS pa_load_wires
.ends pa_load
