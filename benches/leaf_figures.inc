* ----------------------------------------------------------------------------
* leaf_figures.inc  reference loss of a drawn shunt leaf
* ----------------------------------------------------------------------------
* Needs the leaf in reference (xref, line node ar) and attenuating (xatt,
* line node aa), each across the junction of two 50 ohm ports.
.control
set num_threads=1
ac lin 17 10e9 18e9
let s21r = 2*v(ar)
let s11r = 2*v(ar)-1
let s21a = 2*v(aa)
let loss = -10*log10(mag(s21r)^2/(1-mag(s11r)^2))
let step = db(s21r)-db(s21a)
meas ac loss_ref_max_db max loss
meas ac step_14_db find step at=14e9
.endc
