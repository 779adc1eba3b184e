* a plain capacitor and a capacitor behind a resistor, as cells with the ports of a buffer
.subckt case_plain A VGND VNB VPB VPWR X
cpin A VGND 10f
.ends case_plain

.subckt case_behind A VGND VNB VPB VPWR X
rseries A inner 20k
cpin inner VPWR 10f
rquiet X VGND 1e6
.ends case_behind
