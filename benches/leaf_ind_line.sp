leaf_ind_line: series inductance and Q of dsa_ind_line
* ----------------------------------------------------------------------------
* leaf_ind_line.sp  series inductance and Q of the drawn spiral dsa_ind_line
* ----------------------------------------------------------------------------
.include ../spice/dsa_ind_line.sp

vin   la   0    dc 0 ac 1
xdut  la   lb   0  dsa_ind_line
vout  lb   0    dc 0

.include leaf_ind_figures.inc
.end
