* ----------------------------------------------------------------------------
* dsa_thru16.sp  drawn middle of the 16 dB cell's through arm
* ----------------------------------------------------------------------------
* T is the node between the arm's two spirals, reached from both sides.
.subckt dsa_thru16 T EN VSS
xct     T      VSS    cap_cmim w=2.37u l=2.37u m=1          $ 8.4 fF, with the leaf's and the spirals' own C the middle shunt C of the line
xret    T      VSS    VSS  rhigh w=0.5u l=6.08u b=0 m=1     $ 20 kohm DC return for the whole arm
xg      T      gg     VSS    VSS  sg13_lv_nmos w=70u l=0.13u ng=14 as=14.8p ad=13.3p ps=85.92u pd=75.32u   $ Ron 8.9 ohm, grounds the idle arm at its middle
xrg     EN     gg     VSS  rhigh w=0.5u l=5.14u b=0 m=1     $ 17 kohm
.ends dsa_thru16
