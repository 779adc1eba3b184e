impedance matrix of {name} per unit length
{subckt}
* conductor 1 driven, conductor 2 open
i1 0 a1 dc 0 ac 1
xa a1 a2 0 0 0 {name}

* conductor 2 driven, conductor 1 open
i2 0 b2 dc 0 ac 1
xb b1 b2 0 0 0 {name}

.option noopac
.control
set numdgt=15
set appendwrite
set wr_singlescale
{analyses}
.endc
.end
