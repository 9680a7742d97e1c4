leaf_spdt16: reference loss of dsa_spdt16 from C to T between 50 ohm ports
* ----------------------------------------------------------------------------
* leaf_spdt16.sp  reference loss of the drawn leaf dsa_spdt16, C to T
* ----------------------------------------------------------------------------
.include ../spice/dsa_spdt16.sp

* reference state: through switch on, pi switch off and its arm grounded
ven   cen  0  0
ren   cen  en  1k
venb  cenb 0  {vdd}
renb  cenb enb 1k
xleaf a b p en enb 0 dsa_spdt16
* the idle pi arm's end, as the arm's spiral and pad load it
rp    p   0  50

* 50 ohm ports
v1    p1  0  dc 0 ac 1
r1    p1  a  50
r2    b   0  50

.include leaf_two_port.inc
.end
