* ----------------------------------------------------------------------------
* dsa_ind_port.sp  drawn spiral, ports of the 4, 8 and 16 dB cells
* ----------------------------------------------------------------------------
.subckt dsa_ind_port LA LB VSS
xl1  LA  LB  VSS  inductor2  w=6u s=2.1u d=93u nr_r=1 ls=208.06p rs=0.89453 lp=12.148p rp=1.4168
.ends dsa_ind_port
