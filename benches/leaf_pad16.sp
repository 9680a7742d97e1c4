leaf_pad16: loss of dsa_pad16 between 50 ohm ports
* ----------------------------------------------------------------------------
* leaf_pad16.sp  insertion loss of the drawn pi pad dsa_pad16
* ----------------------------------------------------------------------------
.include ../spice/dsa_pad16.sp

xleaf a b 0 dsa_pad16

* 50 ohm ports
v1    p1  0  dc 0 ac 1
r1    p1  a  50
r2    b   0  50

.control
set num_threads=1
ac lin 17 10e9 18e9
let il = -db(2*v(b))
meas ac il_14_db find il at=14e9
meas ac il_min_db min il
meas ac il_max_db max il
.endc
.end
