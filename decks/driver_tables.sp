kit tables of {cells} at {corner}
{models}
.include "{netlist}"

* supplies
vpwr vpwr 0 {vdd}

* each cell with its own input and load
{instances}

.control
set wr_singlescale
{steps}
.endc
.end
