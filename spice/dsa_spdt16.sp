* ----------------------------------------------------------------------------
* dsa_spdt16.sp  drawn SPDT leaf of the 16 dB cell, one per side
* ----------------------------------------------------------------------------
* C is the common node behind a port spiral, T the through arm's end and P the
* pi arm's end. The cell places one copy on each side, mirrored.
* Ron figures are at tt (626 ohm*um in the Ron table), 1.44x at
* slow_hot. Gate feeds give R_G * C_gate = 1.9 ns at tt, 2.8 ns at slow_cold.
* Both grounding switches are wide, so that the off series switch of the idle
* arm sees a hard ground in either state. Through a few tens of ohms its Coff
* made a lossy shunt at C, whose loss followed Ron and so the gate drive, and
* the 16 dB step fell by 0.2 dB at 18 GHz from 1.08 to 1.32 V.
.subckt dsa_spdt16 C T P EN ENB VSS

* through arm switch, on in reference
xth     C      gth    T      VSS  sg13_lv_nmos w=110u l=0.13u ng=22 as=22.4p ad=20.9p ps=129u pd=118.4u   $ Ron 5.7 ohm, sets most of the reference loss
xrgth   ENB    gth    VSS  rhigh w=0.5u l=3.23u b=0 m=1     $ 11 kohm, same R_G * W as every feed
xct     T      VSS    cap_cmim w=1.22u l=1.22u m=1          $ 2.2 fF, trims the through delay; the leaf's own wiring holds the rest
xthg    T      gthg   VSS    VSS  sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u   $ Ron 16 ohm, grounds the idle through arm's end when attenuating
xrgthg  EN     gthg   VSS  rhigh w=1.74u l=36.63u b=0 m=1   $ 30 kohm

* pi arm switch, on when attenuating
xpi     C      gpi    P      VSS  sg13_lv_nmos w=110u l=0.13u ng=22 as=22.4p ad=20.9p ps=129u pd=118.4u   $ equal to the through switch, so C sees one capacitance in both states
xrgpi   EN     gpi    VSS  rhigh w=0.5u l=3.23u b=0 m=1
xcp     P      VSS    cap_cmim w=1.17u l=1.17u m=1          $ 2.0 fF, phase trim; the leaf's own wiring holds the rest
xpg     P      gpg    VSS    VSS  sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u   $ Ron 16 ohm, grounds the idle pi arm behind its Coff
xrgpg   ENB    gpg    VSS  rhigh w=0.915u l=18.26u b=0 m=1  $ 30 kohm
.ends dsa_spdt16
