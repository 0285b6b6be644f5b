* A small deck in the shape of a sign-off run folder, for huesteer sample-times --alone
.include cells.spice
Vin in 0 1
Xdiv in out divider
.control
op
let ratio = v(out) / v(in)
print ratio
.endc
.end
