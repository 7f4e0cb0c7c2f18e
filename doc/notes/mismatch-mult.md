# m= copies drew one unit's mismatch, and separate units cost half of every whole-PA run

**What failed.** Two things with one cause. Every instance written with m= (the pre-driver's pass
device m=60 and its chain, and every device that layout/compact.py merged from an extraction:
pa_pcell's M1 and M2 as m=160 and m=400 fingers, pa_ref's 1:8 pair as m=8 and m=64) took one
mismatch draw with the spread of a single copy, sqrt(m) times what m devices side by side have;
pout_mc, pae_mc and ref_settle_mc ran with that. To keep clear of it, the pre-driver's bias diode
(ten 2/2 units) and its error amplifier's tails (forty a side) were written as 90 separate
instances: 90 of the 164 transistor instances of pa_top, and about half the time of a whole-PA run.

**Cause.** The kit's device subcircuits divide the mismatch draw by sqrt(l w mult), with mult=1
unless given; ngspice's m on the X line multiplies the device and does not reach mult.

**Fix.** Each instance with m= also carries mult= of the same count, in the schematics and in
compact.py's output, so that its draw has the spread of that many devices; a set of units on the
same nets is one such instance. tests/test_mult_mismatch.py shows it on the kit (tt, one op, 50
copies each of sixteen 2/2 nfet_01v8 units in parallel, of one instance m=16 mult=16, and of one
with m=16 alone, at VGS 0.55 V): the spread of the drain current of m=16 mult=16 is 1.15 times that
of the sixteen units, and that of m=16 alone 4.2 times (sqrt(16) = 4). With the 90 units as three
instances, `signoff sim signoff/pa.toml pa --corner tt` ran 82 s a run (eight at once) instead of
~160 s, and onoff 272 s (two at once) instead of ~650 s, with the same figures at tt to the last
digit printed. The mismatch samples moved, since their draws are now those of the devices as drawn.
