* ----------------------------------------------------------------------------
* dsa_att4.sp  4 dB switched pi cell with series bypass
* ----------------------------------------------------------------------------
* Ron figures are at tt (626 ohm*um in the Ron table), 1.44x at
* slow_hot. Gate feeds give R_G * C_gate = 1.9 ns at tt, 2.8 ns at slow_cold.
.subckt dsa_att4 A B EN ENB VSS

* line inductors
xlinl   A      left   VSS  dsa_ind_port    $ 216 pH, Q 13 at 14 GHz, absorbs left node
xlinr   right  B      VSS  dsa_ind_port    $ as xlinl

* bypass, on in reference
xbyp    left   gbyp   right  VSS  sg13_lv_nmos w=125.7u l=0.13u ng=26 as=25.33p ad=23.88p ps=145.8u pd=135.6u   $ Ron 5.0 ohm, 32 fF per side, wider costs RL
xrgbyp  ENB    gbyp   VSS  rhigh w=0.5u l=2.82u b=0 m=1     $ 9.5 kohm

* series branch
xser    left   gser   mid    VSS  sg13_lv_nmos w=48.5u l=0.13u ng=10 as=10.67p ad=9.215p ps=62.6u pd=52.3u   $ Ron 12.9 ohm, step tracks bypass Ron over corners
xrgser  EN     gser   VSS  rhigh w=0.5u l=7.48u b=0 m=1     $ 25 kohm
xrser   mid    right  VSS  rppd w=27.29u l=1.6u b=0 m=1      $ 17.8 ohm, Ron 12.9 ohm on top, biased for the carries
xcser   mid    right  cap_cmim w=1.66u l=1.66u m=1          $ 4.4 fF, phase trim
xwser   right  VSS    cparasitic c=0.2f                     $ MIM bottom plate

* shunt legs, switch on the line side
* The series switch already loads the left node, so the left leg takes the
* smaller switch. R_p brings the two legs close to the same resistance.
xshl    left   gshl   legl   VSS  sg13_lv_nmos w=8.3u l=0.13u ng=2 as=2.822p ad=1.577p ps=17.96u pd=9.06u   $ Ron 75 ohm, small Coff keeps the off leg lossless
xrgshl  EN     gshl   VSS  rhigh w=0.5u l=44.18u b=0 m=1    $ 143 kohm
xrpl    legl   VSS    VSS  rppd w=3.13u l=1.6u b=0 m=1       $ 155 ohm, leg 230 ohm
xshr    right  gshr   legr   VSS  sg13_lv_nmos w=18.7u l=0.13u ng=4 as=4.955p ad=3.553p ps=30.17u pd=20.22u   $ Ron 33 ohm
xrgshr  EN     gshr   VSS  rhigh w=0.5u l=19.55u b=0 m=1    $ 64 kohm
xrpr    legr   VSS    VSS  rppd w=2.33u l=1.6u b=0 m=1       $ 208 ohm, leg 241 ohm

* line DC return at RFIN
* The whole RF line floats without it when the source is AC coupled.
xret    A      VSS    VSS  rhigh w=0.5u l=2.99u b=0 m=1     $ 10 kohm, 0.02 dB
* wire loads, estimated
xwl     left   VSS    cparasitic c=4f
xwr     right  VSS    cparasitic c=4f
xwm     mid    VSS    cparasitic c=2f
xwll    legl   VSS    cparasitic c=1f
xwlr    legr   VSS    cparasitic c=1f
.ends dsa_att4
