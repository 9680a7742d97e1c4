* ----------------------------------------------------------------------------
* leaf_two_port.inc  reference loss of a drawn two-port leaf
* ----------------------------------------------------------------------------
* Needs the leaf in its reference state between two 50 ohm ports, driven at
* node p1 (port node a) and loaded at node b.
.control
set num_threads=1
ac lin 17 10e9 18e9
let s21 = 2*v(b)
let s11 = 2*v(a)-1
let loss = -10*log10(mag(s21)^2/(1-mag(s11)^2))
let il = -db(s21)
meas ac loss_ref_max_db max loss
meas ac il_ref_max_db max il
.endc
