driver edge of {driver} into {receiver} at {corner}
{models}
.include "{cells}"

* supplies and input
vpwr vpwr 0 {vdd}
vin in 0 pulse(0 {vdd} {start} {ramp_rise} {ramp_fall} {width} {period})

* driver, receiver and load
{driver_line}
{receiver_line}
cload out 0 {load}

.control
tran {step} {stop} 0 {step}
meas tran rise_edge trig v(out) val={low} rise=1 targ v(out) val={high} rise=1
meas tran fall_edge trig v(out) val={high} fall=1 targ v(out) val={low} fall=1
meas tran settled_first find v(out) at={first_at}
meas tran settled_last find v(out) at={last_at}
wrdata {wave} v(out)
.endc
.end
