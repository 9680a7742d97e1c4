* ----------------------------------------------------------------------------
* dsa_ind_line.sp  drawn spiral, 0.5 and 1 dB cells
* ----------------------------------------------------------------------------
.subckt dsa_ind_line LA LB VSS
xl1  LA  LB  VSS  inductor2  w=2u s=2.1u d=14.76u nr_r=1 ls=23.028p rs=0.39436 lp=2.6024p rp=0.55869
.ends dsa_ind_line
