leaf_ind_port: series inductance and Q of dsa_ind_port
* ----------------------------------------------------------------------------
* leaf_ind_port.sp  series inductance and Q of the drawn spiral dsa_ind_port
* ----------------------------------------------------------------------------
.include ../spice/dsa_ind_port.sp

vin   la   0    dc 0 ac 1
xdut  la   lb   0  dsa_ind_port
vout  lb   0    dc 0

.include leaf_ind_figures.inc
.end
