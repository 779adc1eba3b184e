* a written wire model that is open, which cuts the receiver off from the driver
.subckt case_open in out gnd length=1e-4
R1 in out {length*1e16}
.ends case_open
