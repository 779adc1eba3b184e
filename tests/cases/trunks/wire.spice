* a written wire model of one series branch, per metre and scaled by the length parameter in metres
.subckt case_wire in out gnd length=1e-4
R1 in mid {length*1e4}
L1 mid out {length*5e-7}
.ends case_wire
