* loopbreak_inject: the made-up loop closed, broken inside its body resistor as drvloop breaks RFC:
* 1 A AC at RB and at IN in two runs; writes the impedances and the body resistance for
* `pameas.py loop --inject`.
.include loopbreak_rest.spice
XR in rb loopbreak_rest
RBODY rb in 3k
I1 0 rb dc 0 ac 1
I2 0 in dc 0 ac 0
.control
set num_threads=1
save v(in) v(rb)
op
let rbody = @rbody[resistance]
ac dec 40 1 10e9
alter @i1[acmag] = 0
alter @i2[acmag] = 1
ac dec 40 1 10e9
setplot ac1
let z11 = ac1.v(rb)
let z21 = ac1.v(in)
let z12 = ac2.v(rb)
let z22 = ac2.v(in)
let rbody = 0*mag(z11) + op1.rbody
set wr_singlescale
set wr_vecnames
set numdgt=16
wrdata loopbreak_inject.dat z11 z21 z12 z22 rbody
.endc
.end
