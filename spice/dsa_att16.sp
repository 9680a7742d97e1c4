* ----------------------------------------------------------------------------
* dsa_att16.sp  16 dB switched-path cell, through arm or pi arm
* ----------------------------------------------------------------------------
* Ron figures are at tt (626 ohm*um in the Ron table), 1.44x at
* slow_hot. Gate feeds give R_G * C_gate = 1.9 ns at tt, 2.8 ns at slow_cold.
.subckt dsa_att16 A B EN ENB VSS

* line inductors
xlinl   A      left   VSS  dsa_ind w=8u d=118u      $ 282 pH, Q 24 at 14 GHz, absorbs the SPDT common
xlinr   right  B      VSS  dsa_ind w=8u d=118u      $ as xlinl, the cell is symmetric

* through arm, on in reference
xthl    left   gthl   thru   VSS  sg13_lv_nmos w=80u l=0.13u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u   $ Ron 7.8 ohm, two in series set the reference loss
xrgthl  ENB    gthl   VSS  rhigh w=0.5u l=4.49u b=0 m=1     $ 15 kohm
xthr    right  gthr   thru   VSS  sg13_lv_nmos w=80u l=0.13u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
xrgthr  ENB    gthr   VSS  rhigh w=0.5u l=4.49u b=0 m=1
xthg    thru   gthg   VSS    VSS  sg13_lv_nmos w=30u l=0.13u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u   $ Ron 21 ohm, grounds the idle arm for isolation
xrgthg  EN     gthg   VSS  rhigh w=0.5u l=12.13u b=0 m=1    $ 40 kohm
xret    thru   VSS    VSS  rhigh w=0.5u l=6.08u b=0 m=1     $ 20 kohm DC return, 0.02 dB

* pi arm, on when attenuating
xpil    left   gpil   pil    VSS  sg13_lv_nmos w=65.38u l=0.13u ng=14 as=13.82p ad=12.42p ps=80.64u pd=70.7u   $ Ron 9.5 ohm, near the through arm so the step tracks
xrgpil  EN     gpil   VSS  rhigh w=0.5u l=5.51u b=0 m=1     $ 18 kohm
xpir    right  gpir   pir    VSS  sg13_lv_nmos w=65.38u l=0.13u ng=14 as=13.82p ad=12.42p ps=80.64u pd=70.7u
xrgpir  EN     gpir   VSS  rhigh w=0.5u l=5.51u b=0 m=1
xlpi    pil    tap    VSS  dsa_ind w=3u d=24.4u             $ 53 pH, delays the pi arm
xrser   tap    pir    VSS  rppd w=2.68u l=1.6u b=0 m=1        $ 178 ohm
xcser   pil    pir    cap_cmim w=1.83u l=1.83u m=1          $ 5 fF, phase trim
xwser   pir    VSS    cparasitic c=0.5f                     $ MIM bottom plate
xrpl    pil    VSS    VSS  rppd w=5.89u l=1.6u b=0 m=1           $ 82 ohm
xrpr    pir    VSS    VSS  rppd w=5.89u l=1.6u b=0 m=1
xcpl    pil    VSS    cap_cmim w=1.83u l=1.83u m=1          $ 5 fF, phase trim
xcpr    pir    VSS    cap_cmim w=1.83u l=1.83u m=1

* pi arm grounding in reference
xpgl    pil    gpgl   VSS    VSS  sg13_lv_nmos w=19.2u l=0.13u ng=4 as=5.088p ad=3.648p ps=30.92u pd=20.72u   $ Ron 32 ohm, shorts R_p so Coff of the open arm sheds no loss
xrgpgl  ENB    gpgl   VSS  rhigh w=0.5u l=19u b=0 m=1       $ 62 kohm
xpgr    pir    gpgr   VSS    VSS  sg13_lv_nmos w=19.2u l=0.13u ng=4 as=5.088p ad=3.648p ps=30.92u pd=20.72u
xrgpgr  ENB    gpgr   VSS  rhigh w=0.5u l=19u b=0 m=1
* wire loads, estimated
xwl     left   VSS    cparasitic c=5f
xwr     right  VSS    cparasitic c=5f
xwt     thru   VSS    cparasitic c=3f
xwpl    pil    VSS    cparasitic c=3f
xwpr    pir    VSS    cparasitic c=3f
.ends dsa_att16
