* stand-in comparator whose outputs never leave Q low, for the trip bench's failure case
.subckt comparator INP INN CK Q QB VDD VSS
RINP INP VSS 1e12
RINN INN VSS 1e12
RCK CK VSS 1e12
RQ Q VSS 1k
RQB QB VDD 1k
.ends comparator
