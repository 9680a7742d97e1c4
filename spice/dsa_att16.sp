* ----------------------------------------------------------------------------
* dsa_att16.sp  16 dB switched-path cell, through arm or pi arm
* ----------------------------------------------------------------------------
* Ron figures are at tt (626 ohm*um in the Ron table), 1.44x at
* slow_hot. Gate feeds give R_G * C_gate = 1.9 ns at tt, 2.8 ns at slow_cold.
* Each arm is a two-section lumped line on two equal drawn spirals. In the
* through arm the line holds the two Ron far enough apart that their
* reflections largely cancel. The pi arm carries nearly the same delay. Its
* pad capacitors are made smaller than a matched line needs, so that the
* attenuated state leads at 18 GHz and offsets part of the lag of the shunt
* cells.
* Every line capacitor counts the spiral's own capacitance first. Through the
* silicon below it, a spiral end loads its node with about a third of its
* oxide capacitance at 14 GHz, so the MIM trims are larger than the turn area
* alone would suggest.
* The cell delay (about 20 ps) is part of the tuning. It sets the phase at
* which the 1 and 4 dB cells' reflections meet the 2 dB cell, so a change of
* the spirals must be checked on the cascade, not on the cell bench alone.
.subckt dsa_att16 A B EN ENB VSS

* line inductors
xlinl   A      left   VSS  dsa_ind_port     $ 216 pH, Q 13, absorbs the SPDT common
xlinr   right  B      VSS  dsa_ind_port     $ as xlinl, the cell is symmetric

* through arm, on in reference
xthl    left   gthl   thl    VSS  sg13_lv_nmos w=110u l=0.13u ng=22 as=22.4p ad=20.9p ps=129u pd=118.4u   $ Ron 5.7 ohm, sets most of the reference loss
xrgthl  ENB    gthl   VSS  rhigh w=0.5u l=3.23u b=0 m=1     $ 11 kohm, same R_G * W as every feed
xthr    right  gthr   thr    VSS  sg13_lv_nmos w=110u l=0.13u ng=22 as=22.4p ad=20.9p ps=129u pd=118.4u
xrgthr  ENB    gthr   VSS  rhigh w=0.5u l=3.23u b=0 m=1
xlthl   thl    thru   VSS  dsa_ind_arm      $ 299 pH, Q 19 at 14 GHz
xlthr   thru   thr    VSS  dsa_ind_arm
xcthl   thl    VSS    cap_cmim w=2.44u l=2.44u m=1          $ 9.4 fF, trims the through delay
xcthr   thr    VSS    cap_cmim w=2.44u l=2.44u m=1
xcthc   thru   VSS    cap_cmim w=4.49u l=4.49u m=1          $ 31 fF, middle shunt C of the line
xret    thru   VSS    VSS  rhigh w=0.5u l=6.08u b=0 m=1     $ 20 kohm DC return for the whole arm

* through arm grounding when attenuating
xthgc   thru   gthgc  VSS    VSS  sg13_lv_nmos w=70u l=0.13u ng=14 as=14.8p ad=13.3p ps=85.92u pd=75.32u   $ Ron 8.9 ohm, grounds the idle arm at its middle
xrgthgc EN     gthgc  VSS  rhigh w=0.5u l=5.14u b=0 m=1     $ 17 kohm
xthgl   thl    gthgl  VSS    VSS  sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u   $ Ron 63 ohm, damps the open switch ends
xrgthgl EN     gthgl  VSS  rhigh w=0.5u l=36.63u b=0 m=1    $ 120 kohm
xthgr   thr    gthgr  VSS    VSS  sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xrgthgr EN     gthgr  VSS  rhigh w=0.5u l=36.63u b=0 m=1

* pi arm, on when attenuating
xpil    left   gpil   pil    VSS  sg13_lv_nmos w=110u l=0.13u ng=22 as=22.4p ad=20.9p ps=129u pd=118.4u   $ equal to the through switches, so the SPDT common sees one C in both states
xrgpil  EN     gpil   VSS  rhigh w=0.5u l=3.23u b=0 m=1
xpir    right  gpir   pir    VSS  sg13_lv_nmos w=110u l=0.13u ng=22 as=22.4p ad=20.9p ps=129u pd=118.4u
xrgpir  EN     gpir   VSS  rhigh w=0.5u l=3.23u b=0 m=1
xlpil   pil    padl   VSS  dsa_ind_arm      $ as xlthl, matches the through delay
xlpir   padr   pir    VSS  dsa_ind_arm
xrser   padl   padr   VSS  rppd w=3.46u l=1.6u b=0 m=1      $ 140 ohm, sets the step, biased for the carry
xcser   padl   padr   cap_cmim w=2.33u l=2.33u m=1          $ 8.5 fF, phase trim
xwser   padr   VSS    cparasitic c=1.3f                     $ MIM bottom plate
xrpl    padl   VSS    VSS  rppd w=8.09u l=1.6u b=0 m=1      $ 60 ohm, matched with the Ron ahead of it
xrpr    padr   VSS    VSS  rppd w=8.09u l=1.6u b=0 m=1
xcpadl  padl   VSS    cap_cmim w=4.95u l=4.95u m=1          $ 38 fF, line C at the pad, short for a phase lead
xcpadr  padr   VSS    cap_cmim w=4.95u l=4.95u m=1
xcpil   pil    VSS    cap_cmim w=2.07u l=2.07u m=1          $ 6.8 fF, phase trim
xcpir   pir    VSS    cap_cmim w=2.07u l=2.07u m=1

* pi arm grounding in reference
xpgl    pil    gpgl   VSS    VSS  sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u   $ Ron 31 ohm, grounds the idle pi arm behind its Coff
xrgpgl  ENB    gpgl   VSS  rhigh w=0.5u l=18.26u b=0 m=1    $ 59 kohm
xpgr    pir    gpgr   VSS    VSS  sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xrgpgr  ENB    gpgr   VSS  rhigh w=0.5u l=18.26u b=0 m=1

* wire loads, estimated
xwl     left   VSS    cparasitic c=5f
xwr     right  VSS    cparasitic c=5f
xwthl   thl    VSS    cparasitic c=3f
xwthr   thr    VSS    cparasitic c=3f
xwthc   thru   VSS    cparasitic c=3f
xwpl    pil    VSS    cparasitic c=3f
xwpr    pir    VSS    cparasitic c=3f
xwpadl  padl   VSS    cparasitic c=3f
xwpadr  padr   VSS    cparasitic c=3f
.ends dsa_att16
