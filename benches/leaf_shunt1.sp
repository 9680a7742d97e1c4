leaf_shunt1: reference loss of dsa_shunt1 across a 50 ohm line
* ----------------------------------------------------------------------------
* leaf_shunt1.sp  reference loss of the drawn leaf dsa_shunt1
* ----------------------------------------------------------------------------
.include ../spice/dsa_shunt1.sp

* reference and attenuating copies, control through 1 kohm
vref  cr   0   0
rcr   cr   enr 1k
vatt  ca   0   {vdd}
rca   ca   ena 1k
xref  ar   enr 0  dsa_shunt1
xatt  aa   ena 0  dsa_shunt1

* 50 ohm line through each leaf's node
v1r   p1r  0   dc 0 ac 1
r1r   p1r  ar  50
r2r   ar   0   50
v1a   p1a  0   dc 0 ac 1
r1a   p1a  aa  50
r2a   aa   0   50

.include leaf_figures.inc
.end
