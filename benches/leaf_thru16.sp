leaf_thru16: reference loss of dsa_thru16 across a 50 ohm line
* ----------------------------------------------------------------------------
* leaf_thru16.sp  reference loss of the drawn leaf dsa_thru16
* ----------------------------------------------------------------------------
.include ../spice/dsa_thru16.sp

* reference state: the grounding switch off, through 1 kohm
ven   cen  0  0
ren   cen  en  1k
xleaf a en 0 dsa_thru16

* 50 ohm line through the leaf's node
v1    p1  0  dc 0 ac 1
r1    p1  a  50
rb    a   b  1m
r2    b   0  50

.include leaf_two_port.inc
.end
