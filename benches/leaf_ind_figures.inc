* ----------------------------------------------------------------------------
* leaf_ind_figures.inc  series inductance and Q of a drawn spiral
* ----------------------------------------------------------------------------
* Needs the spiral as xdut from node la, driven by vin, with LB on the 0 V
* source vout, so that i(vout) is the series current alone and the turn's
* capacitance to the substrate stays out of the figures.
.control
set num_threads=1
ac lin 17 10e9 18e9
let zs = v(la)/i(vout)
let lser = imag(zs)/(2*pi*frequency)*1e12
let rser = real(zs)
let qser = imag(zs)/rser
meas ac l_14_ph find lser at=14e9
meas ac q_14 find qser at=14e9
meas ac r_14_ohm find rser at=14e9
meas ac q_min min qser
.endc
