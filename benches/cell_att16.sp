cell_att16: two-state S-parameters of the 16 dB cell
* ----------------------------------------------------------------------------
* cell_att16.sp  reference and attenuated S-parameters of dsa_att16
* ----------------------------------------------------------------------------
.include ../spice/dsa_ind_port.sp
.include ../spice/dsa_ind_arm.sp
.include ../spice/dsa_spdt16.sp
.include ../spice/dsa_thru16.sp
.include ../spice/dsa_pad16.sp
.include ../spice/dsa_att16.sp
.csparam nominal=16

* reference and attenuated copies, EN and ENB through 1 kohm each
vref   cr   0  0
rcr    cr   enr   1k
vrefb  crb  0  {vdd}
rcrb   crb  enbr  1k
vatt   ca   0  {vdd}
rca    ca   ena   1k
vattb  cab  0  0
rcab   cab  enba  1k
xref   ar  br  enr  enbr  0  dsa_att16
xatt   aa  ba  ena  enba  0  dsa_att16

* forward drive, 50 ohm ports
v1r  p1r  0  dc 0 ac 1
r1r  p1r  ar  50
r2r  br   0   50
v1a  p1a  0  dc 0 ac 1
r1a  p1a  aa  50
r2a  ba   0   50

* reverse drive, for the match at port B
xrefb  arb  brb  enr  enbr  0  dsa_att16
xattb  aab  bab  ena  enba  0  dsa_att16
v2r  p2r  0  dc 0 ac 1
r2rb p2r  brb  50
r1rb arb  0    50
v2a  p2a  0  dc 0 ac 1
r2ab p2a  bab  50
r1ab aab  0    50

.include cell_figures.inc
.end
