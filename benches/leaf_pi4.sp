leaf_pi4: reference loss of dsa_pi4 between 50 ohm ports
* ----------------------------------------------------------------------------
* leaf_pi4.sp  reference loss of the drawn leaf dsa_pi4, L to R
* ----------------------------------------------------------------------------
.include ../spice/dsa_pi4.sp

* reference state: bypass on, series branch and shunt legs off, through 1 kohm
ven   cen  0  0
ren   cen  en  1k
venb  cenb 0  {vdd}
renb  cenb enb 1k
xleaf a a b en enb 0 dsa_pi4


* 50 ohm ports
v1    p1  0  dc 0 ac 1
r1    p1  a  50
r2    b   0  50

.include leaf_two_port.inc
.end
