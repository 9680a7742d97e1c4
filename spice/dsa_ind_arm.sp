* ----------------------------------------------------------------------------
* dsa_ind_arm.sp  drawn spiral, arms of the 16 dB cell
* ----------------------------------------------------------------------------
.subckt dsa_ind_arm LA LB VSS
xl1  LA  LB  VSS  inductor2  w=10u s=2.1u d=133u nr_r=1 ls=291.29p rs=0.84612 lp=12.132p rp=1.486
.ends dsa_ind_arm
