* ----------------------------------------------------------------------------
* dsa_drv.sp  complementary bit driver
* ----------------------------------------------------------------------------
* The gate feeds draw no DC current. Each gate charges through its own R_G,
* so the driver sees at most VDD/R_G at an edge, 0.2 mA on ENB of the 16 dB
* cell, and a few fF of feed and wire. Small devices keep leakage low and
* still add under 3 % to R_G * C_gate.
.subckt dsa_drv D EN ENB VDD VSS

* stage 1, D to ENB
xn1  ENB  D    VSS  VSS  sg13_lv_nmos  w=2u  l=0.13u  ng=2  as=0.68p  ad=0.38p  ps=5.36u  pd=2.76u  $ 450 ohm at slow_hot, 90 mV drop at 0.2 mA
xp1  ENB  D    VDD  VDD  sg13_lv_pmos  w=4u  l=0.13u  ng=4  as=1.06p  ad=0.76p  ps=8.12u  pd=5.52u  $ 730 ohm at slow_hot

* stage 2, ENB to EN
xn2  EN   ENB  VSS  VSS  sg13_lv_nmos  w=2u  l=0.13u  ng=2  as=0.68p  ad=0.38p  ps=5.36u  pd=2.76u
xp2  EN   ENB  VDD  VDD  sg13_lv_pmos  w=4u  l=0.13u  ng=4  as=1.06p  ad=0.76p  ps=8.12u  pd=5.52u

.ends dsa_drv
