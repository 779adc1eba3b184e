trunk of {driver} into {receiver} on {wire}, {length} at {corner}
{models}
.include "{cells}"
.include "{ladder_model}"
.include "{sections}"
.options klu

* supply and the physical input ramp
vpwr vpwr 0 {vdd}
vin in 0 pulse({pulse})

* ladder wire
{ladder}

* filament wire
{filament}

* RC wire
{rc}
.end
