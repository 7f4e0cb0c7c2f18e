* loopbreak_rest: a made-up linear loop for the known-answer test of the loop-breaking algebra
* (tests/test_pameas.py), not a block of the IP. IN -> inverting VCCS stage A -> VCCS stage FB
* -> RH -> RB; the loop closes through a body resistor from RB back to IN (in the decks). DC loop
* gain 50 x 100k/109k = 45.9. Everything but the body is in this subcircuit.
.subckt loopbreak_inload in
RIN in 0 100k
CIN in 0 1p
.ends loopbreak_inload
.subckt loopbreak_rest in rb
XL in loopbreak_inload
G1 a 0 in 0 1m
RA a 0 10k
CA a 0 1p
G2 0 fb a 0 1m
RFB fb 0 5k
CFB fb 0 2p
RH fb rb 1k
CRB rb 0 0.2p
.ends loopbreak_rest
