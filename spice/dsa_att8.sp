* ----------------------------------------------------------------------------
* dsa_att8.sp  8 dB switched pi cell with series bypass
* ----------------------------------------------------------------------------
* Ron figures are at tt (626 ohm*um in the Ron table), 1.44x at
* slow_hot. Gate feeds give R_G * C_gate = 1.9 ns at tt, 2.8 ns at slow_cold.
.subckt dsa_att8 A B EN ENB VSS

* line inductors
xlinl   A      left   VSS  dsa_ind w=8u d=90u       $ 205 pH, Q 22 at 14 GHz, absorbs left node
xlinr   right  B      VSS  dsa_ind w=8u d=90u       $ 205 pH, both ports near 22 dB in reference

* bypass, on in reference
xbyp    left   gbyp   right  VSS  sg13_lv_nmos w=120u l=0.13u ng=24 as=24.3p ad=22.8p ps=139.7u pd=129.1u   $ Ron 5.2 ohm, 31 fF per side; wider costs RL
xrgbyp  ENB    gbyp   VSS  rhigh w=0.5u l=2.96u b=0 m=1     $ 9.9 kohm

* series branch
* The small spiral delays the attenuated state, which otherwise leads by 2 to 3 deg.
xser    left   gser   mid    VSS  sg13_lv_nmos w=35.2u l=0.13u ng=8 as=8.008p ad=6.688p ps=47.64u pd=38.24u   $ Ron 18 ohm, step tracks bypass Ron over corners
xrgser  EN     gser   VSS  rhigh w=0.5u l=10.32u b=0 m=1    $ 34 kohm
xlser   mid    tap    VSS  dsa_ind w=3u d=23.4u             $ 50 pH, phase trim
xrser   tap    right  VSS  rppd w=9.57u l=1.6u b=0 m=1            $ 51 ohm, Ron 18 ohm on top, biased for the carries
xcser   mid    right  cap_cmim w=3.55u l=3.55u m=1          $ 19 fF, flattens the step over the band
xwser   right  VSS    cparasitic c=1.9f                     $ MIM bottom plate

* shunt legs, switch on the line side
xshl    left   gshl   legl   VSS  sg13_lv_nmos w=27u l=0.13u ng=6 as=6.48p ad=5.13p ps=38.88u pd=29.28u   $ Ron 23 ohm, 20 % of the leg
xrgshl  EN     gshl   VSS  rhigh w=0.5u l=13.48u b=0 m=1    $ 44 kohm
xrpl    legl   VSS    VSS  rppd w=4.42u l=1.6u b=0 m=1           $ 110 ohm
xcpl    legl   VSS    cap_cmim w=3u l=3u m=1                $ 14 fF, phase trim
xshr    right  gshr   legr   VSS  sg13_lv_nmos w=27u l=0.13u ng=6 as=6.48p ad=5.13p ps=38.88u pd=29.28u
xrgshr  EN     gshr   VSS  rhigh w=0.5u l=13.48u b=0 m=1
xrpr    legr   VSS    VSS  rppd w=4.42u l=1.6u b=0 m=1
xcpr    legr   VSS    cap_cmim w=3u l=3u m=1
* wire loads, estimated
xwl     left   VSS    cparasitic c=4f
xwr     right  VSS    cparasitic c=4f
xwm     mid    VSS    cparasitic c=2f
xwll    legl   VSS    cparasitic c=1f
xwlr    legr   VSS    cparasitic c=1f
.ends dsa_att8
