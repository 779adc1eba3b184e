path of {driver} into {receiver} on {wire}, {length} at {corner}
{models}
.include "{cells}"
.include "{ladder_model}"
.include "{sections}"
.options klu

* supply and the physical input ramp
vpwr vpwr 0 {vdd}
vin in 0 pulse({pulse})

* RC wire
{rc}

* ladder wire
{ladder}

.control
{control}
.endc
.end
