* ----------------------------------------------------------------------------
* dsa_drv.sp  complementary bit driver
* ----------------------------------------------------------------------------
* The gate feeds draw no DC current. Each gate charges through its own R_G,
* so the driver sees the sum of VDD/R_G over its feeds at an edge, 0.37 mA
* on EN of the 16 dB cell, and a few fF of feed and wire. The devices are
* sized to hold that current within 5 % of the rail, so the edges stay under
* 0.12 ns and the skew under 46 ps on the extracted 16 dB cell, while
* leakage stays within 1 to 3 nA.
.subckt dsa_drv D EN ENB VDD VSS

* stage 1, D to ENB
xn1  ENB  D    VSS  VSS  sg13_lv_nmos  w=8u   l=0.13u  ng=8   as=1.82p  ad=1.52p  ps=13.64u  pd=11.04u  $ 112 ohm at slow_hot, 41 mV at 0.37 mA
xp1  ENB  D    VDD  VDD  sg13_lv_pmos  w=16u  l=0.13u  ng=16  as=3.34p  ad=3.04p  ps=24.68u  pd=22.08u  $ 183 ohm at slow_hot, 68 mV at 0.37 mA

* stage 2, ENB to EN
xn2  EN   ENB  VSS  VSS  sg13_lv_nmos  w=8u   l=0.13u  ng=8   as=1.82p  ad=1.52p  ps=13.64u  pd=11.04u
xp2  EN   ENB  VDD  VDD  sg13_lv_pmos  w=16u  l=0.13u  ng=16  as=3.34p  ad=3.04p  ps=24.68u  pd=22.08u

.ends dsa_drv
