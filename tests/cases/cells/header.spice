* corner header for {corner}, the kit's {process} section with its files included one by one
.param mc_mm_switch=0
.param mc_pr_switch=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include "{models}/continuous/parameters_fet_{process}.spice"
.include "{models}/continuous/parameters_res_nom.spice"
.include "{models}/continuous/parameters_cap_nom.spice"
.include "{models}/continuous/models_global.spice"
.include "{models}/continuous/models_fet.spice"
.include "{models}/continuous/models_bjt.spice"
.include "{models}/continuous/models_diodes.spice"
.include "{models}/continuous/models_resistors.spice"
.include "{models}/continuous/models_capacitors.spice"
.include "{models}/corners/{process}.spice"
.include "{models}/corners/{process}/specialized_cells.spice"
.include "{models}/rescap/res_typical__cap_typical.spice"
.include "{models}/rescap/res_typical__cap_typical__lin.spice"
.temp {temp}
.param vdd={vdd}
