* pa_load: inverse class-F load at M2's drain, and the match to 50 ohm (first cut).
*
* Topology (R1, R3; design note doc/notes/load-topology.md):
*   D --LX-- P : LX resonates the drain capacitance Cd (~0.75 pF with pa_pcell's M2 and wiring)
*                at 2f0 while P is shorted at 2f0, so D is open at 2f0; LX also carries DC.
*   P --LPT--Q--CPT-- VSS : series trap at 2f0 that shorts P at 2f0.
*   D --L3--T--C3-- VSS : series trap at 3f0, the short at the drain.
*   VDDPA --LF-- P : DC feed; at f0 a shunt L of the match.
*   P --CS-- RFOUT, CO at RFOUT : DC block and the rest of the f0 match to 50 ohm.
* No separate choke: DC reaches D through LF and LX (3.5 ohm of DC resistance with the coils'
* Q-15 resistance kept at DC). Targets at D with Cd = 0.75 pF, from the sizing script's network
* model (design/loadnet.py): Z(f0) = 62 - j9 ohm, |Z(2f0)| = 211 ohm (3.4 Ropt), |Z(3f0)| = 7.3
* ohm, network efficiency 77% at f0. The feed coil's f0 current is small here because the 2f0
* open is made by LX in series with a 2f0 short rather than by a shunt coil resonating Cd at 2f0
* (which would take ~0.5 w0 Cd of loss conductance at f0).
*
* MIM rating: cap_mim_m3_1 is rated 0-5 V. C3 sits under the drain swing (D peaks near 4.5 V and
* the trap adds its own 3f0 voltage), so it is two MIMs in series with res_high_po balancing
* resistors that hold the middle node at half the DC. CPT and CS see VDDPA plus a smaller swing.
.subckt pa_load VDDPA D RFOUT VSS
* 3f0 trap: L3 2.49 nH (Q 15 at 7.2 GHz) with C3 = 0.196 pF as two 0.392 pF MIMs in series
XL3 D T pa_coil L=2.49n F=7.2e9
XC3A T M3 sky130_fd_pr__cap_mim_m3_1 w=13.85 l=13.85
XC3B M3 VSS sky130_fd_pr__cap_mim_m3_1 w=13.85 l=13.85
* balancing: 2 x ~50 kohm (w 0.35, l 54 um at ~325 ohm/sq), 18 uA from VDDPA; Q of the trap
* barely moves (57 ohm of C3 reactance against 50 kohm)
XR3A T M3 VSS sky130_fd_pr__res_high_po w=0.35 l=54
XR3B M3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=54
* LX: 0.88 nH, resonates Cd at 2f0 with P shorted (Q 15 at 4.8 GHz). The model's 0.997 nH (Cd
* 0.75 pF) gave |Z(2f0)| = 129 ohm with M2 at 2000 um; the loadz bench peaks at 0.88 nH (152 ohm).
XLX D P pa_coil L=0.88n F=4.8e9
* 2f0 trap at P: 0.794 nH with 1.39 pF (26.2 um square MIM)
XLPT P Q pa_coil L=0.794n F=4.8e9
XCPT Q VSS sky130_fd_pr__cap_mim_m3_1 w=26.2 l=26.2
* feed coil and shunt L of the f0 match: 1.52 nH, Q 15 at f0
XLF VDDPA P pa_coil L=1.52n F=2.4e9
* DC block / series C of the match: 9.0 pF as 4 x 2.25 pF (33.4 um square)
XCS P RFOUT sky130_fd_pr__cap_mim_m3_1 w=33.4 l=33.4 m=4
* shunt C at RFOUT: 0.226 pF (10.5 um square)
XCO RFOUT VSS sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XW D P RFOUT VSS pa_load_wires
.ends pa_load
