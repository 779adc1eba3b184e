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
.end
