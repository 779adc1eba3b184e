receiver {receiver} alone on the taps of {path} at {corner}
{models}
.include "{cells}"

* supply
vpwr vpwr 0 {vdd}

* each tap's own waveform and a linear ramp of its slew, each into a receiver with the path's output load
{receivers}

.control
{control}
.endc
.end
