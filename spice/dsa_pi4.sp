* ----------------------------------------------------------------------------
* dsa_pi4.sp  drawn switch, resistor and MIM leaf of the 4 dB pi cell
* ----------------------------------------------------------------------------
* Everything of dsa_att4 between its two port spirals. L and R are the pi's
* line nodes, A the cell's input, which only the DC return touches.
* Ron figures are at tt (626 ohm*um in the Ron table), 1.44x at
* slow_hot. Gate feeds give R_G * C_gate = 1.9 ns at tt, 2.8 ns at slow_cold.
.subckt dsa_pi4 A L R EN ENB VSS

* bypass, on in reference
xbyp    L      gbyp   R      VSS  sg13_lv_nmos w=140u l=0.13u ng=28 as=28.2p ad=26.6p ps=162.4u pd=151u  $ Ron 4.5 ohm, 35 fF per side; narrower fails the leaf's loss share, wider costs RL
xrgbyp  ENB    gbyp   VSS  rhigh w=0.5u l=2.82u b=0 m=1     $ 9.5 kohm

* series branch
xser    L      gser   mid    VSS  sg13_lv_nmos w=48.5u l=0.13u ng=10 as=10.67p ad=9.215p ps=62.6u pd=52.3u   $ Ron 12.9 ohm, step tracks bypass Ron over corners
xrgser  EN     gser   VSS  rhigh w=0.5u l=7.48u b=0 m=1     $ 25 kohm
xrser   mid    R      VSS  rppd w=36u l=1.6u b=0 m=1  $ 13.5 ohm, Ron 12.9 ohm on top, biased for the carries
xcser   mid    R      cap_cmim w=1.53u l=1.53u m=1  $ 3.5 fF, phase trim

* shunt legs, switch on the line side
* The series switch already loads L, so the L leg takes the smaller switch.
* R_p brings the two legs close to the same resistance.
xshl    L      gshl   legl   VSS  sg13_lv_nmos w=8.3u l=0.13u ng=2 as=2.822p ad=1.577p ps=17.96u pd=9.06u   $ Ron 75 ohm, small Coff keeps the off leg lossless
xrgshl  EN     gshl   VSS  rhigh w=0.5u l=44.18u b=0 m=1    $ 143 kohm
xrpl    legl   VSS    VSS  rppd w=3.03u l=1.6u b=0 m=1  $ 160 ohm, leg 235 ohm
xshr    R      gshr   legr   VSS  sg13_lv_nmos w=18.7u l=0.13u ng=4 as=4.955p ad=3.553p ps=30.17u pd=20.22u   $ Ron 33 ohm
xrgshr  EN     gshr   VSS  rhigh w=0.5u l=19.55u b=0 m=1    $ 64 kohm
xrpr    legr   VSS    VSS  rppd w=2.39u l=1.6u b=0 m=1  $ 203 ohm, leg 236 ohm

* line DC return at RFIN
* The whole RF line floats without it when the source is AC coupled.
xret    A      VSS    VSS  rhigh w=0.5u l=2.99u b=0 m=1     $ 10 kohm, 0.02 dB
.ends dsa_pi4
