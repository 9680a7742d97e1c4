* ----------------------------------------------------------------------------
* dsa_shunt2.sp  drawn half branch of the 2 dB cell
* ----------------------------------------------------------------------------
* The switch runs at 8 to 13 % of the branch, so its Ron drift adds little to
* the sheet spread that the step biases must cover. C_B is larger than the
* phase alone needs: R_sh and C_B move together at a corner, so a branch with
* its corner near the band moves less, and its step rises with frequency
* against the tilt that its neighbours put on it in the cascade.
.subckt dsa_shunt2 A EN VSS
xrsh   A   m    VSS  rppd          w=3.16u l=1.6u  b=0 m=1  $ 153 ohm, heads 14 %
xcb    m   A         cap_cmim      w=5.48u l=5.48u m=1            $ C_B 45 fF, flattens the step, lags 5.2 deg at fast_cold_wcs
xsw    m   g    VSS  VSS  sg13_lv_nmos w=28u l=0.13u ng=8 as=6.37p ad=5.32p ps=38.64u pd=31.04u  $ Ron 22 ohm, 13 % of the branch, Coff 20 fF
xrg    EN  g    VSS  rhigh         w=0.5u  l=10u   b=0 m=1        $ 33 kohm, R_G C_gate 2.3 ns at slow_cold
.ends dsa_shunt2
