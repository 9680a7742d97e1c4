leaf_ind_arm: series inductance and Q of dsa_ind_arm
* ----------------------------------------------------------------------------
* leaf_ind_arm.sp  series inductance and Q of the drawn spiral dsa_ind_arm
* ----------------------------------------------------------------------------
.include ../spice/dsa_ind_arm.sp

vin   la   0    dc 0 ac 1
xdut  la   lb   0  dsa_ind_arm
vout  lb   0    dc 0

.include leaf_ind_figures.inc
.end
