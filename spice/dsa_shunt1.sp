* ----------------------------------------------------------------------------
* dsa_shunt1.sp  drawn half branch of the 1 dB cell
* ----------------------------------------------------------------------------
* Switch share and C_B are chosen as in dsa_shunt2.
.subckt dsa_shunt1 A EN VSS
xrsh   A   m    VSS  rppd          w=1.26u l=1.6u  b=0 m=1        $ 384 ohm, heads 14 %
xcb    m   A         cap_cmim      w=3.36u l=3.36u m=1            $ C_B 17.5 fF
xsw    m   g    VSS  VSS  sg13_lv_nmos w=14.8u l=0.13u ng=4 as=3.922p ad=2.812p ps=24.32u pd=16.32u  $ Ron 42 ohm, 10 % of the branch, Coff 11 fF
xrg    EN  g    VSS  rhigh         w=0.5u  l=10u   b=0 m=1        $ 33 kohm, R_G C_gate 1.2 ns at slow_cold
.ends dsa_shunt1
