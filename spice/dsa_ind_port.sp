* ----------------------------------------------------------------------------
* dsa_ind_port.sp  drawn spiral, ports of the 4, 8 and 16 dB cells
* ----------------------------------------------------------------------------
.subckt dsa_ind_port LA LB VSS
xl1  LA  LB  VSS  inductor2  w=6u s=2.1u d=83u nr_r=1 ls=181.86p rs=0.82329 lp=11.227p rp=1.3046
.ends dsa_ind_port
