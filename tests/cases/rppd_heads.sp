* rppd head shares with known answers
.subckt heads_known A B VSS
xlong   A   m    VSS  rppd  w=1u     l=1.6u   b=0 m=1     $ 483.5 ohm, heads 14.5 %
xshort  m   B    VSS  rppd  w=1.13u  l=0.5u   b=0 m=1     $ 176.4 ohm, heads 35.1 %
xbent   A   B    VSS  rppd  w=1u     l=1u     b=1 m=1     ; 2 l plus one bend
.ends heads_known
