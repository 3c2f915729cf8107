deck asking for a vector that does not exist
r1 a 0 1k
v1 a 0 1
.control
op
wrdata out.txt v(a) v(nowhere)
.endc
.end
