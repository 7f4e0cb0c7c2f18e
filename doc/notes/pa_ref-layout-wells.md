# pa_ref layout: NMOS rows drawn in an nwell

**What failed.** The first GDS of pa_ref from layout/core.py extracted to 36 devices (the
resistors and MIMs) instead of 72, and `signoff extract` reported every port shorted to the
substrate's net. Magic marked each NMOS gate "device missing 2 terminals".

**Cause.** The tap ring's well argument was passed the row's kind ("n" for an NMOS row), and the
ring read "n" as an n-tap ring inside an nwell. The NMOS rows sat in nwells tied to VSS, so their
source and drain regions were no n-diffusion that Magic could join to the gates, and the wells
and taps joined VSS, VDDB and the ports into one net.

**Fix.** The ring of an NMOS row is a p-tap ring on the substrate and that of a PMOS row an n-tap
ring in its nwell. LVS then matched at once (72 devices, 8 ports). The only DRC error of the
first draw was the mcon enclosure in the head of the 2 um wide Rs (mcons spread over the whole
poly width left 0.015 um of met1), fixed by keeping the cuts 0.06 um inside.
