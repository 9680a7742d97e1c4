* ----------------------------------------------------------------------------
* dsa_att2.sp  2 dB simplified T cell, two mirrored half branches
* ----------------------------------------------------------------------------
* Ron and Coff follow the Ron table at tt, about 0.65 kohm*um and 0.73 fF/um
* with these fingers. R_G is sized for rhigh at slow_cold, 1.455 times typical.
.subckt dsa_att2 A B EN VSS

* ---- through line ----------------------------------------------------------
xline  A   B    VSS  dsa_ind     w=8u     d=21.8u               $ 44 pH, Q 16, pi section with the two half branches
xwa    A   VSS       cparasitic  c=3f
xwb    B   VSS       cparasitic  c=3f

* ---- half branch on A ------------------------------------------------------
* R_sh is one minimum-length segment, whose heads drift against the sheet
* resistance and halve the corner spread of the step.
xra    A   ma   VSS  rppd        w=1.15u  l=0.5u  b=0 m=1       $ 173 ohm, 200 ohm with Ron
xcba   ma  A         cap_cmim    w=3.67u  l=3.67u m=1           $ C_B 20 fF, sets the attenuated phase
xcpa   A   VSS       cparasitic  c=2f                           $ C_B bottom plate
xwma   ma  VSS       cparasitic  c=2f
xswa   ma  ga   VSS  VSS  sg13_lv_nmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u  $ Ron 27 ohm, 15 % of branch, Coff 11 fF
xrga   EN  ga   VSS  rhigh       w=0.5u   l=10u   b=0 m=1       $ 33 kohm, R_G C_gate 1.9 ns at slow_cold

* ---- half branch on B ------------------------------------------------------
xrb    B   mb   VSS  rppd        w=1.15u  l=0.5u  b=0 m=1       $ 173 ohm, 200 ohm with Ron
xcbb   mb  B         cap_cmim    w=3.67u  l=3.67u m=1           $ C_B 20 fF
xcpb   B   VSS       cparasitic  c=2f                           $ C_B bottom plate
xwmb   mb  VSS       cparasitic  c=2f
xswb   mb  gb   VSS  VSS  sg13_lv_nmos w=24u l=0.13u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u  $ Ron 27 ohm, Coff 11 fF
xrgb   EN  gb   VSS  rhigh       w=0.5u   l=10u   b=0 m=1       $ 33 kohm
.ends dsa_att2
