trunks of {driver} into {receiver} on {wire} at {corner}
.control
{lengths}
.endc
.end
