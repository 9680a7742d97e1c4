cell_att8: two-state S-parameters of the 8 dB cell
* ----------------------------------------------------------------------------
* cell_att8.sp  reference and attenuated S-parameters of dsa_att8
* ----------------------------------------------------------------------------
.include ../spice/dsa_ind.sp
.include ../spice/dsa_att8.sp
.csparam nominal=8

* reference and attenuated copies, EN and ENB through 1 kohm each
vref   cr   0  0
rcr    cr   enr   1k
vrefb  crb  0  {vdd}
rcrb   crb  enbr  1k
vatt   ca   0  {vdd}
rca    ca   ena   1k
vattb  cab  0  0
rcab   cab  enba  1k
xref   ar  br  enr  enbr  0  dsa_att8
xatt   aa  ba  ena  enba  0  dsa_att8

* forward drive, 50 ohm ports
v1r  p1r  0  dc 0 ac 1
r1r  p1r  ar  50
r2r  br   0   50
v1a  p1a  0  dc 0 ac 1
r1a  p1a  aa  50
r2a  ba   0   50

* reverse drive, for the match at port B
xrefb  arb  brb  enr  enbr  0  dsa_att8
xattb  aab  bab  ena  enba  0  dsa_att8
v2r  p2r  0  dc 0 ac 1
r2rb p2r  brb  50
r1rb arb  0    50
v2a  p2a  0  dc 0 ac 1
r2ab p2a  bab  50
r1ab aab  0    50

.control
set num_threads=1
ac lin 17 10e9 18e9
let s21r = 2*v(br)
let s21a = 2*v(ba)
let s11r = 2*v(ar)-1
let s11a = 2*v(aa)-1
let il = -db(s21r)
let step = db(s21r)-db(s21a)
let err = step-nominal
let dphi = 180/pi*ph(s21a/s21r)
let rlr = -db(s11r)
let rla = -db(s11a)
let rlrb = -db(2*v(brb)-1)
let rlab = -db(2*v(bab)-1)
meas ac il_ref_10 find il at=10e9
meas ac il_ref_14 find il at=14e9
meas ac il_ref_18 find il at=18e9
meas ac err_10 find err at=10e9
meas ac err_14 find err at=14e9
meas ac err_18 find err at=18e9
meas ac dphi_10 find dphi at=10e9
meas ac dphi_14 find dphi at=14e9
meas ac dphi_18 find dphi at=18e9
meas ac rl_ref_a min rlr
meas ac rl_att_a min rla
meas ac rl_ref_b min rlrb
meas ac rl_att_b min rlab
let rl_ref_min = (rl_ref_a + rl_ref_b - abs(rl_ref_a - rl_ref_b))/2
let rl_att_min = (rl_att_a + rl_att_b - abs(rl_att_a - rl_att_b))/2
print rl_ref_min rl_att_min
.endc
.end
