driver edges at {corner}
.control
{control}
.endc
.end
