* ----------------------------------------------------------------------------
* dsa_ind_arm.sp  drawn spiral, arms of the 16 dB cell
* ----------------------------------------------------------------------------
.subckt dsa_ind_arm LA LB VSS
xl1  LA  LB  VSS  inductor2  w=10u s=2.1u d=105u nr_r=1 ls=290.05p rs=1.0529 lp=15.437p rp=1.8615
.ends dsa_ind_arm
