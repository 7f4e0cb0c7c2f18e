# pa_predrv: delay against VDDB is -50 to -110 ps/V, against the 20 ps/V budget (R2) - open

**What fails.** benches/predrv_delay.sp (RFIN mid-crossing to G1 crossing its mean, mean of the rising
and falling edges, VDDB +-0.05 V): the first cut's net sensitivity is -86.5 ps/V at tt, -111 and -96 ps/V
at ss_cold (VDDB 1.62, 1.92) and -87.5 and -49 ps/V at ff_hot (VDDB 1.62, 1.92); the budget is 20 ps/V
at every corner (R2). By pi f0 (dtau/dV) a with a = 20 mV the phase term alone gives about -38 dBc at
tt and -35.5 dBc at ss_cold, VDDB 1.62, against the -45 dBc row.

**Cause, as measured.** The remedy tried is the starved first stage: each stage-1 inverter is starved
on the edge that turns its driving device on, from DBIAS. Splitting the delay by node at tt showed
both stages speeding up with VDDB: stage 1 by 30-45 ps/V and the driving stage by 40-50 ps/V. The
stage-1 inverters are driven by a +-0.55 V sine (R5) whose centre, set by the self-bias, moves by
VDDB/2; their edges are set by the input devices' overdrive more than by the starving current, and a
large starving mirror also stores charge on its drain (a reservoir), so the starved edge is not
current-limited. Starving harder does move the figure the right way (3 mA / 1.5 mA gave -44 ps/V) but
only as the stage stops completing its swing: G1 fell to 1.2-1.45 V peak-to-peak and moved by
~2.9 V/V with VDDB, which is a large gate-swing AM term instead.

The other remedy was tried on a stand-in (an ideal 1.35 V rail for both stages, i.e. what a native
follower from DBIAS could give at VDDB 1.62 within the reference's compliance): -1 ps/V, but G1
reached only 0.75 V peak-to-peak with the same stages, since both the stage-1 gain from a +-0.55 V
input and the driving stage's current drop at 1.35 V; a rail-limited DRV also caps G1 at about
0.84 x 1.35 V = 1.13 V even with ideal edges.

**Fix.** None yet. The next cut should either (a) run stage 1 and the driving stage from a quiet
native-follower rail, with stages sized for 1.3-1.4 V and a G1 target near 1.1 V (the power cell's
Pout at that swing to be checked with pa_pcell), or (b) keep DRV's swing at VDDB but make the driving
devices' gate drive independent of VDDB (AN from a quiet-rail stage 1, AP AC-coupled and level-shifted
to VDDB), whose delay then rises with VDDB (charge VDDB/2 at a fixed current) and can be balanced.
