* ----------------------------------------------------------------------------
* dsa_att1.sp  1 dB simplified T cell, two mirrored half branches
* ----------------------------------------------------------------------------
* Ron and Coff follow the Ron table at tt, about 0.65 kohm*um and 0.73 fF/um
* with these fingers. R_G is sized for rhigh at slow_cold, 1.455 times typical.
.subckt dsa_att1 A B EN VSS

* ---- through line ----------------------------------------------------------
xline  A   B    VSS  dsa_ind     w=8u     d=14.1u               $ 29 pH, Q 14, pi section with the two half branches
xwa    A   VSS       cparasitic  c=3f
xwb    B   VSS       cparasitic  c=3f

* ---- half branch on A ------------------------------------------------------
* R_sh is built from minimum-length segments, whose heads drift against the
* sheet resistance and halve the corner spread of the step.
xra1   A   ra   VSS  rppd        w=1.09u  l=0.5u  b=0 m=1       $ 2 x 183 ohm, 417 ohm with Ron
xra2   ra  ma   VSS  rppd        w=1.09u  l=0.5u  b=0 m=1
xcba   ma  A         cap_cmim    w=2.95u  l=2.95u m=1           $ C_B 13 fF, sets the attenuated phase
xcpa   A   VSS       cparasitic  c=1.3f                         $ C_B bottom plate
xwma   ma  VSS       cparasitic  c=2f
xswa   ma  ga   VSS  VSS  sg13_lv_nmos w=12.6u l=0.13u ng=4 as=3.339p ad=2.394p ps=21.02u pd=14.12u  $ Ron 51 ohm, 13 % of branch, Coff 5.8 fF
xrga   EN  ga   VSS  rhigh       w=0.5u   l=10u   b=0 m=1       $ 33 kohm, R_G C_gate 1 ns at slow_cold

* ---- half branch on B ------------------------------------------------------
xrb1   B   rb   VSS  rppd        w=1.09u  l=0.5u  b=0 m=1       $ 2 x 183 ohm, 417 ohm with Ron
xrb2   rb  mb   VSS  rppd        w=1.09u  l=0.5u  b=0 m=1
xcbb   mb  B         cap_cmim    w=2.95u  l=2.95u m=1           $ C_B 13 fF
xcpb   B   VSS       cparasitic  c=1.3f                         $ C_B bottom plate
xwmb   mb  VSS       cparasitic  c=2f
xswb   mb  gb   VSS  VSS  sg13_lv_nmos w=12.6u l=0.13u ng=4 as=3.339p ad=2.394p ps=21.02u pd=14.12u  $ Ron 51 ohm, Coff 5.8 fF
xrgb   EN  gb   VSS  rhigh       w=0.5u   l=10u   b=0 m=1       $ 33 kohm
.ends dsa_att1
