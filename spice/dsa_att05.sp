* ----------------------------------------------------------------------------
* dsa_att05.sp  0.5 dB simplified T cell with bypass C_B
* ----------------------------------------------------------------------------
* Ron and Coff follow the Ron table at tt, about 0.65 kohm*um and 0.73 fF/um
* with these fingers. R_G is sized for rhigh at slow_cold, 1.455 times typical.
.subckt dsa_att05 A B EN VSS

* ---- through line ----------------------------------------------------------
xline  A   B    VSS  dsa_ind     w=8u    d=14.5u                $ 30 pH, Q 14, tunes out the branch load on A
xwa    A   VSS       cparasitic  c=3f
xret   A   VSS  VSS  rhigh       w=0.5u  l=10u   b=0 m=1        $ 33 kohm, holds the line at 0 V DC

* ---- shunt branch ----------------------------------------------------------
* R_sh is built from minimum-length segments. Their heads do not follow the
* sheet-resistance corner and drift against it in temperature, which halves
* the corner spread of the step.
xrsh1  A   r1   VSS  rppd        w=1.13u l=0.5u  b=0 m=1        $ 2 x 176 ohm, 406 ohm with Ron
xrsh2  r1  m    VSS  rppd        w=1.13u l=0.5u  b=0 m=1
xcb    m   A         cap_cmim    w=3u    l=3u    m=1            $ C_B 13.5 fF, sets the attenuated phase
xcbp   A   VSS       cparasitic  c=1.35f                        $ C_B bottom plate
xwm    m   VSS       cparasitic  c=2f

* ---- switch ----------------------------------------------------------------
* Ron is 13 % of the branch rather than 5 %, because the off capacitance sets
* the reference loss, and at this share the Ron drift adds little to the
* corner spread of the step.
xsw    m   g    VSS  VSS  sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u  $ Ron 54 ohm, Coff 5.5 fF
xrg    EN  g    VSS  rhigh       w=0.5u  l=10u   b=0 m=1        $ 33 kohm, R_G C_gate 1 ns at slow_cold
.ends dsa_att05
