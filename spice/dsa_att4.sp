* ----------------------------------------------------------------------------
* dsa_att4.sp  4 dB switched pi cell with series bypass
* ----------------------------------------------------------------------------
* Level above its drawn leaves: the pi leaf between two port spirals, one
* above it and one mirrored below, abutted with no wire between them.
.subckt dsa_att4 A B EN ENB VSS
xlinl   A      left   VSS  dsa_ind_port                     $ absorbs the pi's left node
xpi     A      left   right  EN  ENB  VSS  dsa_pi4
xlinr   right  B      VSS  dsa_ind_port
.ends dsa_att4
