* ----------------------------------------------------------------------------
* dsa_att16.sp  16 dB switched-path cell, through arm or pi arm
* ----------------------------------------------------------------------------
* Each arm is a two-section lumped line on two equal drawn spirals. In the
* through arm the line holds the two Ron far enough apart that their
* reflections largely cancel. The pi arm carries nearly the same delay. Its
* pad capacitors and the MIM across the pad's series resistor set the
* attenuated state's phase, which leads the reference state by 1 to 3.4 deg
* and offsets part of the lag of the shunt cells.
* Every line capacitor counts the spiral's own capacitance first. Through the
* silicon below it, a spiral end loads its node with about a third of its
* oxide capacitance at 14 GHz, so the MIM trims are larger than the turn area
* alone would suggest.
* The cell is its drawn leaves abutted: an SPDT on each side, the through arm's
* middle and the pad, and six spirals. Each arm spiral's LB lead runs along the
* line to the middle leaf, so it is part of the spiral's own inductance.
* The cell delay (about 20 ps) is part of the tuning. It sets the phase at
* which the 1 and 4 dB cells' reflections meet the 2 dB cell, so a change of
* the spirals must be checked on the cascade, not on the cell bench alone.
.subckt dsa_att16 A B EN ENB VSS

* ports and switches
xlinl   A      left   VSS  dsa_ind_port                     $ absorbs the SPDT common
xlinr   right  B      VSS  dsa_ind_port                     $ as xlinl, the cell is symmetric
xspl    left   thl    pil    EN  ENB  VSS  dsa_spdt16
xspr    right  thr    pir    EN  ENB  VSS  dsa_spdt16       $ mirrored copy

* through arm, on in reference
xlthl   thl    thru   VSS  dsa_ind_arm
xlthr   thr    thru   VSS  dsa_ind_arm                      $ mirrored, LB at the middle
xthru   thru   EN     VSS  dsa_thru16

* pi arm, on when attenuating
xlpil   pil    padl   VSS  dsa_ind_arm                      $ as the through arm's, matches its delay
xlpir   pir    padr   VSS  dsa_ind_arm
xpad    padl   padr   VSS  dsa_pad16

.ends dsa_att16
