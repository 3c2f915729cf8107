* stand-in comparator that decides INP - INN - 2 mV while CK is high and holds the decision while it is low
.subckt comparator INP INN CK Q QB VDD VSS
.model track sw vt=0.6 vh=0 ron=1 roff=1e12
STP HP INP CK VSS track
STN HN INN CK VSS track
CHP HP VSS 1e-18
CHN HN VSS 1e-18
.model decide sw vt=2m vh=0 ron=1 roff=1e12
.model decide_low sw vt=-2m vh=0 ron=1 roff=1e12
SQ VDD Q HP HN decide
RQ Q VSS 1e6
SQB QB VDD HN HP decide_low
RQB QB VSS 1e6
.ends comparator
