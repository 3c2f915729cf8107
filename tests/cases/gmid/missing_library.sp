deck reading a library section that does not exist
.lib nowhere.lib mos_tt
r1 a 0 1k
v1 a 0 1
.control
op
wrdata out.txt v(a)
.endc
.end
