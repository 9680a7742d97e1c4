* ----------------------------------------------------------------------------
* dsa_att2.sp  2 dB simplified T cell, two mirrored half branches
* ----------------------------------------------------------------------------
* Level above two copies of the drawn half branch dsa_shunt2, one mirrored
* on each side of the spiral. The spiral stays a schematic leaf.
.subckt dsa_att2 A B EN VSS
xline  A   B    VSS  dsa_ind_line2                             $ pi section with the two half branches
xwa    A   VSS       cparasitic   c=3f
xwb    B   VSS       cparasitic   c=3f
xsha   A   EN   VSS  dsa_shunt2
xshb   B   EN   VSS  dsa_shunt2
.ends dsa_att2
