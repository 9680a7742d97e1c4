* ----------------------------------------------------------------------------
* dsa_ind_trim.sp  drawn spiral, phase trim of the 8 dB cell's series branch
* ----------------------------------------------------------------------------
.subckt dsa_ind_trim LA LB VSS
xl1  LA  LB  VSS  inductor2  w=2u s=2.1u d=70u nr_r=1 ls=192.58p rs=2.3151 lp=14.219p rp=3.0259
.ends dsa_ind_trim
