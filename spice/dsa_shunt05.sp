* ----------------------------------------------------------------------------
* dsa_shunt05.sp  drawn shunt branch of the 0.5 dB cell
* ----------------------------------------------------------------------------
* Switch share and C_B are chosen as in dsa_shunt2.
.subckt dsa_shunt05 A EN VSS

* shunt branch
xrsh   A   m    VSS  rppd          w=1.11u  l=1.6u  b=0 m=1       $ 437 ohm, heads 14 %
xcb    m   A         cap_cmim      w=2.89u  l=2.89u m=1          $ C_B 13 fF, flattens the step over the band
xsw    m   g    VSS  VSS  sg13_lv_nmos w=18u l=0.13u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u  $ Ron 35 ohm, 7 % of the branch, Coff 13 fF
xrg    EN  g    VSS  rhigh         w=0.5u  l=10u   b=0 m=1        $ 33 kohm, R_G C_gate 1.5 ns at slow_cold

* line DC return
xret   A   VSS  VSS  rhigh         w=0.5u  l=10u   b=0 m=1       $ 33 kohm, holds the line at 0 V DC
.ends dsa_shunt05
