* ----------------------------------------------------------------------------
* dsa_ind_arm.sp  drawn spiral, arms of the 16 dB cell
* ----------------------------------------------------------------------------
.subckt dsa_ind_arm LA LB VSS
xl1  LA  LB  VSS  inductor2  w=10u s=2.1u d=107u nr_r=1 ls=289.02p rs=1.0986 lp=16.839p rp=2.0074
.ends dsa_ind_arm
