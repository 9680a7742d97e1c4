* ----------------------------------------------------------------------------
* dsa_drv.sp  complementary bit driver
* ----------------------------------------------------------------------------
* The gate feeds draw no DC current. Each gate charges through its own R_G,
* so the driver sees the sum of VDD/R_G over its feeds at an edge, 0.31 mA
* on EN of the 16 dB cell, and a few fF of feed and wire. The devices are
* sized to hold that current within 10 % of the rail, so the edges stay under
* 0.12 ns and the skew under 40 ps, while leakage stays near 1 nA.
.subckt dsa_drv D EN ENB VDD VSS

* stage 1, D to ENB
xn1  ENB  D    VSS  VSS  sg13_lv_nmos  w=4u  l=0.13u  ng=4  as=1.06p  ad=0.76p  ps=8.12u  pd=5.52u  $ 225 ohm at slow_hot, 70 mV at 0.31 mA
xp1  ENB  D    VDD  VDD  sg13_lv_pmos  w=8u  l=0.13u  ng=8  as=1.82p  ad=1.52p  ps=13.64u  pd=11.04u  $ 365 ohm at slow_hot, 110 mV at 0.31 mA

* stage 2, ENB to EN
xn2  EN   ENB  VSS  VSS  sg13_lv_nmos  w=4u  l=0.13u  ng=4  as=1.06p  ad=0.76p  ps=8.12u  pd=5.52u
xp2  EN   ENB  VDD  VDD  sg13_lv_pmos  w=8u  l=0.13u  ng=8  as=1.82p  ad=1.52p  ps=13.64u  pd=11.04u

.ends dsa_drv
