* ----------------------------------------------------------------------------
* dsa_pi8.sp  drawn switch, resistor and MIM leaf of the 8 dB pi cell
* ----------------------------------------------------------------------------
* Everything of dsa_att8 but its three spirals. L and R are the pi's line
* nodes, and M and T hold the series branch's trim spiral.
* Ron figures are at tt (626 ohm*um in the Ron table), 1.44x at
* slow_hot. Gate feeds give R_G * C_gate = 1.9 ns at tt, 2.8 ns at slow_cold.
.subckt dsa_pi8 L R M T EN ENB VSS

* bypass, on in reference
xbyp    L      gbyp   R      VSS  sg13_lv_nmos w=125.2u l=0.13u ng=26 as=25.23p ad=23.79p ps=145.3u pd=135.1u   $ Ron 5.0 ohm, 32 fF per side, wider costs RL
xrgbyp  ENB    gbyp   VSS  rhigh w=0.5u l=2.84u b=0 m=1     $ 9.5 kohm

* series branch, the trim spiral between M and T
* The bypass's off capacitance and the wiring between L and R lie across this
* 60 ohm branch, so the attenuated state leads by up to 10 deg without the
* 205 pH trim spiral that delays it.
xser    L      gser   M      VSS  sg13_lv_nmos w=34.2u l=0.13u ng=8 as=7.781p ad=6.498p ps=46.39u pd=37.24u   $ Ron 18 ohm, step tracks bypass Ron over corners
xrgser  EN     gser   VSS  rhigh w=0.5u l=10.65u b=0 m=1    $ 35 kohm
xrser   T      R      VSS  rppd w=13u l=1.6u b=0 m=1  $ 37 ohm, Ron 18 ohm and the trim spiral on top, biased for the carries
xcser   M      R      cap_cmim w=1.15u l=1.15u m=1  $ 2.0 fF, phase trim, near the smallest MIM

* shunt legs, switch on the line side
* The series switch already loads L, so the L leg takes the smaller switch.
* R_p brings the two legs close to the same resistance.
xshl    L      gshl   legl   VSS  sg13_lv_nmos w=21.5u l=0.13u ng=4 as=5.698p ad=4.085p ps=34.37u pd=23.02u   $ Ron 29 ohm
xrgshl  EN     gshl   VSS  rhigh w=0.5u l=16.99u b=0 m=1    $ 55 kohm
xrpl    legl   VSS    VSS  rppd w=4.06u l=1.6u b=0 m=1  $ 120 ohm, leg 149 ohm
xcpl    legl   VSS    cap_cmim w=1.46u l=1.46u m=1  $ 3.2 fF, phase trim
xshr    R      gshr   legr   VSS  sg13_lv_nmos w=35.2u l=0.13u ng=8 as=8.008p ad=6.688p ps=47.64u pd=38.24u   $ Ron 18 ohm
xrgshr  EN     gshr   VSS  rhigh w=0.5u l=10.34u b=0 m=1    $ 34 kohm
xrpr    legr   VSS    VSS  rppd w=3.87u l=1.6u b=0 m=1  $ 126 ohm, leg 144 ohm
xcpr    legr   VSS    cap_cmim w=2.13u l=2.13u m=1  $ 6.8 fF, phase trim
.ends dsa_pi8
