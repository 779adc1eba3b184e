step through 1 kohm into a written whole wire and 10 fF
.include "models/tt_025C_1v80/met5_w7p5_4p2mm.sp"

* source, wire and load
vstep step 0 pwl(0 0 10p 0 11p 1.8)
rsource step near 1k
xwire near far 0 met5_w7p5_4p2mm
cload far 0 10f

* the stop time must cover the far end's rise, a few times R C of the source and the wire
.control
tran 0.1p 3n
meas tran delay trig v(step) val=0.9 rise=1 targ v(far) val=0.9 rise=1
.endc
.end
