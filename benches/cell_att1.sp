cell_att1: two-state S-parameters of the 1 dB cell
* ----------------------------------------------------------------------------
* cell_att1.sp  two-state S-parameters of dsa_att1
* ----------------------------------------------------------------------------
.include ../spice/dsa_ind_line.sp
.include ../spice/dsa_shunt1.sp
.include ../spice/dsa_att1.sp
.csparam nominal=1

* reference and attenuated copies, control through 1 kohm
vref  cr  0  0
rcr   cr  enr 1k
vatt  ca  0  {vdd}
rca   ca  ena 1k
xref  ar  br  enr 0 dsa_att1
xatt  aa  ba  ena 0 dsa_att1

* forward drive, 50 ohm ports
v1r  p1r 0 dc 0 ac 1
r1r  p1r ar 50
r2r  br  0  50
v1a  p1a 0 dc 0 ac 1
r1a  p1a aa 50
r2a  ba  0  50

* reverse drive, for the match at port B
xrefb  arb  brb  enr 0 dsa_att1
xattb  aab  bab  ena 0 dsa_att1
v2r  p2r  0  dc 0 ac 1
r2rb p2r  brb  50
r1rb arb  0    50
v2a  p2a  0  dc 0 ac 1
r2ab p2a  bab  50
r1ab aab  0    50

.include cell_figures.inc
.end
