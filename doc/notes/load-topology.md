# The feed coil that resonated the drain at 2f0 lost too much power at f0

**What failed.** The first load put the 2f0 open at M2's drain as in the plan: a shunt coil from
VDDPA to D resonating the drain capacitance Cd at 2f0, a series 3f0 trap at D, and the match
behind a series 2f0 tank. In the network model (design/loadnet.py's element model, this
topology) with Cd = 0.45 pF it delivered only 60-74% of the drain's f0 power to 50 ohm, 43-61%
with the 3f0 trap sized for a good short, and |Z(2f0)| stayed under 3 Ropt. A sizing run at tt
(schematic, ideal square drive on G1, M1/M2 = 400/800 um) gave 11-12 dBm out.

**Cause.** By Foster's reactance theorem a shunt network with a DC feed (a pole of admittance at
DC), an open at 2f0 and a short at 3f0 must be inductive at f0, and a coil resonating Cd at 2f0
carries about 4 w0 Cd of susceptance at f0, plus 7.2 w0 C3 for the 3f0 trap's capacitance at
2f0. With the coil's Q of 15 taken at the frequency where it works (2f0: Q 7.5 at f0) that is a
loss conductance of ~0.5 w0 Cd: a fifth to a third of the fundamental at Ropt 60-80 ohm.

**Fix.** The 2f0 open is made by a coil LX in series from D to a node P that a series 2f0 trap
shorts at 2f0: LX and Cd are then a parallel tank at 2f0 seen from D, and LX carries only the
load's f0 current. The DC feed LF enters at P and is the f0 match's shunt coil. With Cd =
0.75 pF (M2 = 1600 um) the model gives 77% network efficiency at f0, Z(f0) = 62 - j9 ohm,
|Z(2f0)| = 211 ohm (3.4 Ropt) and |Z(3f0)| = 7.3 ohm (Ropt/8.5, short of the plan's Ropt/10),
with 3.5 ohm of DC resistance in the feed. The feed coil's f0 loss is now part of the width
rule: a wider M2 raises Cd, which the traps must then carry (Cd = 0.82 pF at Ropt 45 ohm fell to
68%).
