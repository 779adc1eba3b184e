charge of {cell} pin {pin} at {corner}
{models}
.include "{netlist}"

* supplies and the swept pin
vpwr vpwr 0 {vdd}
vswept swept 0 pwl(0 0 {start} 0 {rise_end} {vdd} {fall_start} {vdd} {fall_end} 0)

* the cell with its other pins tied
{instance}

.control
tran {step} {stop} 0 {step}
meas tran charge_rise integ i(vswept) from={start} to={fall_start}
meas tran charge_fall integ i(vswept) from={fall_start} to={stop}
.endc
.end
