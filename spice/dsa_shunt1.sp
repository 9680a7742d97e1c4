* ----------------------------------------------------------------------------
* dsa_shunt1.sp  drawn half branch of the 1 dB cell
* ----------------------------------------------------------------------------
.subckt dsa_shunt1 A EN VSS
xrsh   A   m    VSS  rppd          w=1.14u l=1.6u  b=0 m=1       $ 359 ohm, heads 14 %
xcb    m   A         cap_cmim      w=3.58u l=3.58u m=1           $ C_B 13 fF
xsw    m   g    VSS  VSS  sg13_lv_nmos w=15.6u l=0.13u ng=4 as=4.134p ad=2.964p ps=25.52u pd=17.12u  $ Ron 39 ohm, Coff 11.6 fF
xrg    EN  g    VSS  rhigh         w=0.5u  l=10u   b=0 m=1       $ 33 kohm
.ends dsa_shunt1
