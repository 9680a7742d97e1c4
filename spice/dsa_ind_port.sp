* ----------------------------------------------------------------------------
* dsa_ind_port.sp  drawn spiral, ports of the 4, 8 and 16 dB cells
* ----------------------------------------------------------------------------
.subckt dsa_ind_port LA LB VSS
xl1  LA  LB  VSS  inductor2  w=6u s=2.1u d=82u nr_r=1 ls=179.28p rs=0.81618 lp=11.136p rp=1.2934
.ends dsa_ind_port
