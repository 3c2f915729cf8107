* stand-in comparator as follows.spice whose 1 fF hold capacitors share charge with the adder at every rising CK
.subckt comparator INP INN CK Q QB VDD VSS
.model track sw vt=0.6 vh=0 ron=1 roff=1e12
STP HP INP CK VSS track
STN HN INN CK VSS track
CHP HP VSS 1f
CHN HN VSS 1f
.model decide sw vt=2m vh=0 ron=1 roff=1e12
.model decide_low sw vt=-2m vh=0 ron=1 roff=1e12
SQ VDD Q HP HN decide
RQ Q VSS 1e6
SQB QB VDD HN HP decide_low
RQB QB VSS 1e6
.ends comparator
