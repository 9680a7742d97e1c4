* ----------------------------------------------------------------------------
* cell_figures.inc  two-state figures shared by the cell benches
* ----------------------------------------------------------------------------
* Needs the copies xref/xatt driven at port A (nodes ar, br, aa, ba), the
* copies xrefb/xattb driven at port B (arb, brb, aab, bab), and .csparam nominal.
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
meas ac err_min min err
meas ac err_max max err
meas ac dphi_min min dphi
meas ac dphi_max max dphi
meas ac rl_ref_a min rlr
meas ac rl_att_a min rla
meas ac rl_ref_b min rlrb
meas ac rl_att_b min rlab
let rl_ref_min = (rl_ref_a + rl_ref_b - abs(rl_ref_a - rl_ref_b))/2
let rl_att_min = (rl_att_a + rl_att_b - abs(rl_att_a - rl_att_b))/2
print rl_ref_min rl_att_min
.endc
