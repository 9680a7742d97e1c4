* ----------------------------------------------------------------------------
* dsa_att8.sp  8 dB switched pi cell with series bypass
* ----------------------------------------------------------------------------
* Level above its drawn leaves: the pi leaf between two port spirals, with
* the series branch's trim spiral on its side, abutted with no wire between
* them. The trim spiral's leads pass between the port spirals' rings.
.subckt dsa_att8 A B EN ENB VSS
xlinl   A      left   VSS  dsa_ind_port                     $ absorbs the pi's left node
xpi     left   right  mid    tap  EN  ENB  VSS  dsa_pi8
xlser   mid    tap    VSS  dsa_ind_trim                     $ delays the attenuated state against the bypass's off capacitance
xlinr   right  B      VSS  dsa_ind_port
.ends dsa_att8
