leaf_ind_trim: series inductance and Q of dsa_ind_trim
* ----------------------------------------------------------------------------
* leaf_ind_trim.sp  series inductance and Q of the drawn spiral dsa_ind_trim
* ----------------------------------------------------------------------------
.include ../spice/dsa_ind_trim.sp

vin   la   0    dc 0 ac 1
xdut  la   lb   0  dsa_ind_trim
vout  lb   0    dc 0

.include leaf_ind_figures.inc
.end
