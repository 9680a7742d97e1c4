* ----------------------------------------------------------------------------
* dsa_drv.sp  complementary bit driver
* ----------------------------------------------------------------------------
* The gate feeds are a resistive load, about 1 kohm for three 5 kohm rhigh
* feeds at cross_hot, so each stage is sized to hold its output within 10 %
* of the rail against it (Ron under 100 ohm) rather than for a capacitive fanout.
.subckt dsa_drv D EN ENB VDD VSS

* stage 1, D to ENB
xn1  ENB  D    VSS  VSS  sg13_lv_nmos  w=16u  l=0.13u  ng=8   as=3.64p  ad=3.04p  ps=23.64u  pd=19.04u  $ 56 ohm at cross_hot (Ron table, 900 ohm*um)
xp1  ENB  D    VDD  VDD  sg13_lv_pmos  w=32u  l=0.13u  ng=16  as=6.68p  ad=6.08p  ps=42.68u  pd=38.08u  $ 91 ohm at cross_hot (Ron table, 2916 ohm*um), 92 % of vdd into 1 kohm

* stage 2, ENB to EN
xn2  EN   ENB  VSS  VSS  sg13_lv_nmos  w=16u  l=0.13u  ng=8   as=3.64p  ad=3.04p  ps=23.64u  pd=19.04u  $ as xn1, off current 19 pA/um at tt (gm/ID table)
xp2  EN   ENB  VDD  VDD  sg13_lv_pmos  w=32u  l=0.13u  ng=16  as=6.68p  ad=6.08p  ps=42.68u  pd=38.08u  $ as xp1, larger loads ENB and adds skew (driver load table)

.ends dsa_drv
