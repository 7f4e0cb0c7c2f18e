* loopbreak_open: the same made-up loop physically broken at the body's IN end: a test source
* drives IN, and the body's end YE is loaded by a copy of IN's load (the rest's only load at IN,
* its VCCS input taking no current). T = -v(ye)/v(in).
.include loopbreak_rest.spice
XR in rb loopbreak_rest
RBODY rb ye 3k
XLR ye loopbreak_inload
VT in 0 dc 0 ac 1
.control
set num_threads=1
save v(in) v(ye)
ac dec 40 1 10e9
let t = -v(ye)/v(in)
set wr_singlescale
set wr_vecnames
set numdgt=16
wrdata loopbreak_open.dat t
.endc
.end
