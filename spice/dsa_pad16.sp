* ----------------------------------------------------------------------------
* dsa_pad16.sp  drawn pi pad of the 16 dB cell's attenuating arm
* ----------------------------------------------------------------------------
* PL and PR are the pad's ends between the arm's two spirals.
.subckt dsa_pad16 PL PR VSS
xrser   PL     PR     VSS  rppd w=4.32u l=1.6u b=0 m=1  $ 112 ohm, sets the step, biased for the carry
xcser   PL     PR     cap_cmim w=2.31u l=2.31u m=1  $ 8.0 fF, phase trim of the attenuated state
xrpl    PL     VSS    VSS  rppd w=9.72u l=1.6u b=0 m=1  $ 50 ohm, matched with the Ron and the leads ahead of it
xrpr    PR     VSS    VSS  rppd w=9.72u l=1.6u b=0 m=1
xcpl    PL     VSS    cap_cmim w=5.29u l=5.29u m=1          $ 42 fF, line C at the pad
xcpr    PR     VSS    cap_cmim w=5.29u l=5.29u m=1
.ends dsa_pad16
