* ----------------------------------------------------------------------------
* dsa_att8.sp  8 dB switched pi cell with series bypass
* ----------------------------------------------------------------------------
* Ron figures are at tt (626 ohm*um in the Ron table), 1.44x at
* slow_hot. Gate feeds give R_G * C_gate = 1.9 ns at tt, 2.8 ns at slow_cold.
.subckt dsa_att8 A B EN ENB VSS

* line inductors
xlinl   A      left   VSS  dsa_ind_port    $ 216 pH, Q 13 at 14 GHz, absorbs left node
xlinr   right  B      VSS  dsa_ind_port    $ as xlinl

* bypass, on in reference
xbyp    left   gbyp   right  VSS  sg13_lv_nmos w=125.2u l=0.13u ng=26 as=25.23p ad=23.79p ps=145.3u pd=135.1u   $ Ron 5.0 ohm, 32 fF per side, wider costs RL
xrgbyp  ENB    gbyp   VSS  rhigh w=0.5u l=2.84u b=0 m=1     $ 9.5 kohm

* series branch
* The small spiral delays the attenuated state, which otherwise leads by up to 2.4 deg.
xser    left   gser   mid    VSS  sg13_lv_nmos w=34.2u l=0.13u ng=8 as=7.781p ad=6.498p ps=46.39u pd=37.24u   $ Ron 18 ohm, step tracks bypass Ron over corners
xrgser  EN     gser   VSS  rhigh w=0.5u l=10.65u b=0 m=1    $ 35 kohm
xlser   mid    tap    VSS  dsa_ind_line            $ 25 pH, phase trim, the smallest spiral
xrser   tap    right  VSS  rppd w=10.52u l=1.6u b=0 m=1      $ 46 ohm, Ron 18 ohm on top, biased for the carries
xcser   mid    right  cap_cmim w=1.15u l=1.15u m=1          $ 2.1 fF, phase trim, near the smallest MIM
xwser   right  VSS    cparasitic c=0.2f                     $ MIM bottom plate

* shunt legs, switch on the line side
* The series switch already loads the left node, so the left leg takes the
* smaller switch. R_p brings the two legs close to the same resistance.
xshl    left   gshl   legl   VSS  sg13_lv_nmos w=21.5u l=0.13u ng=4 as=5.698p ad=4.085p ps=34.37u pd=23.02u   $ Ron 29 ohm
xrgshl  EN     gshl   VSS  rhigh w=0.5u l=16.99u b=0 m=1    $ 55 kohm
xrpl    legl   VSS    VSS  rppd w=5.06u l=1.6u b=0 m=1       $ 96 ohm, leg 125 ohm
xcpl    legl   VSS    cap_cmim w=1.2u l=1.2u m=1            $ 2.4 fF, phase trim
xshr    right  gshr   legr   VSS  sg13_lv_nmos w=35.2u l=0.13u ng=8 as=8.008p ad=6.688p ps=47.64u pd=38.24u   $ Ron 18 ohm
xrgshr  EN     gshr   VSS  rhigh w=0.5u l=10.34u b=0 m=1    $ 34 kohm
xrpr    legr   VSS    VSS  rppd w=4.38u l=1.6u b=0 m=1       $ 111 ohm, leg 129 ohm
xcpr    legr   VSS    cap_cmim w=2.03u l=2.03u m=1          $ 6.5 fF, phase trim
* wire loads, estimated
xwl     left   VSS    cparasitic c=4f
xwr     right  VSS    cparasitic c=4f
xwm     mid    VSS    cparasitic c=2f
xwll    legl   VSS    cparasitic c=1f
xwlr    legr   VSS    cparasitic c=1f
.ends dsa_att8
