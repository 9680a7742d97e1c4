leaf_ind_line2: series inductance and Q of dsa_ind_line2
* ----------------------------------------------------------------------------
* leaf_ind_line2.sp  series inductance and Q of the drawn spiral dsa_ind_line2
* ----------------------------------------------------------------------------
.include ../spice/dsa_ind_line2.sp

vin   la   0    dc 0 ac 1
xdut  la   lb   0  dsa_ind_line2
vout  lb   0    dc 0

.include leaf_ind_figures.inc
.end
