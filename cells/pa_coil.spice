* pa_coil: lumped on-chip coil, the only non-kit passive (the kit has no inductor model).
* An ideal L with series R = 2 pi F L / Q: Q = 15 at the frequency F where the coil works,
* and the same R at DC (conservative for the DC feed drop).
.subckt pa_coil A B L=1n Q=15 F=2.4e9
L1 A N {L}
R1 N B {2*3.14159265*F*L/Q}
.ends pa_coil
