* an rppd line without its length
.subckt heads_garbled A B VSS
xcut    A   B    VSS  rppd  w=1u  b=0 m=1
.ends heads_garbled
