* ----------------------------------------------------------------------------
* dsa_pad16.sp  drawn pi pad of the 16 dB cell's attenuating arm
* ----------------------------------------------------------------------------
* PL and PR are the pad's ends between the arm's two spirals.
.subckt dsa_pad16 PL PR VSS
xrser   PL     PR     VSS  rppd w=4.55u l=1.6u b=0 m=1  $ 107 ohm, sets the step, biased for the carry
xcser   PL     PR     cap_cmim w=3.06u l=3.06u m=1  $ 14 fF, flattens the step over the band
xrpl    PL     VSS    VSS  rppd w=9.72u l=1.6u b=0 m=1  $ 50 ohm, matched with the Ron and the leads ahead of it
xrpr    PR     VSS    VSS  rppd w=9.72u l=1.6u b=0 m=1
xcpl    PL     VSS    cap_cmim w=4.75u l=4.75u m=1          $ 34 fF, line C at the pad, short for a phase lead
xcpr    PR     VSS    cap_cmim w=4.75u l=4.75u m=1
.ends dsa_pad16
