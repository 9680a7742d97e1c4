* ----------------------------------------------------------------------------
* dsa_shunt2.sp  drawn half branch of the 2 dB cell
* ----------------------------------------------------------------------------
.subckt dsa_shunt2 A EN VSS
xrsh   A   m    VSS  rppd          w=2.7u  l=1.6u  b=0 m=1       $ 173 ohm, heads 14 %
xcb    m   A         cap_cmim      w=4.71u l=4.71u m=1           $ C_B 20 fF
xsw    m   g    VSS  VSS  sg13_lv_nmos w=28u l=0.13u ng=8 as=6.37p ad=5.32p ps=38.64u pd=31.04u  $ Ron 20 ohm, Coff 23 fF
xrg    EN  g    VSS  rhigh         w=0.5u  l=10u   b=0 m=1       $ 33 kohm
.ends dsa_shunt2
