* ----------------------------------------------------------------------------
* dsa_att4.sp  4 dB switched pi cell with series bypass
* ----------------------------------------------------------------------------
* Ron figures are at tt (626 ohm*um in the Ron table), 1.44x at
* slow_hot. Gate feeds give R_G * C_gate = 1.9 ns at tt, 2.8 ns at slow_cold.
.subckt dsa_att4 A B EN ENB VSS

* line inductors
xlinl   A      left   VSS  dsa_ind w=8u d=90u      $ 205 pH, Q 22 at 14 GHz, absorbs left node
xlinr   right  B      VSS  dsa_ind w=12u d=100u    $ 217 pH, Q 31, both ports near 22 dB in reference

* bypass, on in reference
xbyp    left   gbyp   right  VSS  sg13_lv_nmos w=120u l=0.13u ng=24 as=24.3p ad=22.8p ps=139.7u pd=129.1u   $ Ron 5.2 ohm, 31 fF per side; wider costs RL
xrgbyp  ENB    gbyp   VSS  rhigh w=0.5u l=2.96u b=0 m=1     $ 9.9 kohm

* series branch
xser    left   gser   mid    VSS  sg13_lv_nmos w=50u l=0.13u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u   $ Ron 12 ohm, step tracks bypass Ron over corners
xrgser  EN     gser   VSS  rhigh w=0.5u l=7.24u b=0 m=1     $ 24 kohm
xrser   mid    right  VSS  rppd w=23.79u l=1.6u b=0 m=1           $ 20.4 ohm, Ron 12 ohm on top, biased for the carries
xcser   mid    right  cap_cmim w=3.2u l=3.2u m=1            $ 15 fF, phase trim
xwser   right  VSS    cparasitic c=1.5f                     $ MIM bottom plate

* shunt legs, switch on the line side
xshl    left   gshl   legl   VSS  sg13_lv_nmos w=13.6u l=0.13u ng=4 as=3.604p ad=2.584p ps=22.52u pd=15.12u   $ Ron 46 ohm; small Coff keeps the off leg lossless
xrgshl  EN     gshl   VSS  rhigh w=0.5u l=26.87u b=0 m=1    $ 87 kohm
xrpl    legl   VSS    VSS  rppd w=2.5u l=1.6u b=0 m=1        $ 194 ohm
xshr    right  gshr   legr   VSS  sg13_lv_nmos w=13.6u l=0.13u ng=4 as=3.604p ad=2.584p ps=22.52u pd=15.12u
xrgshr  EN     gshr   VSS  rhigh w=0.5u l=26.87u b=0 m=1
xrpr    legr   VSS    VSS  rppd w=2.5u l=1.6u b=0 m=1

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
