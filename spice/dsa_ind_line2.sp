* ----------------------------------------------------------------------------
* dsa_ind_line2.sp  drawn spiral, 2 dB cell
* ----------------------------------------------------------------------------
.subckt dsa_ind_line2 LA LB VSS
xl1  LA  LB  VSS  inductor2  w=3u s=2.1u d=19.6u nr_r=1 ls=30.076p rs=0.32946 lp=3.6945p rp=0.53973
.ends dsa_ind_line2
