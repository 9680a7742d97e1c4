* ----------------------------------------------------------------------------
* dsa_att05.sp  0.5 dB simplified T cell with bypass C_B
* ----------------------------------------------------------------------------
* Level above the drawn branch dsa_shunt05. The spiral stays a schematic leaf,
* and the wire from the branch to it stays an estimate here.
.subckt dsa_att05 A B EN VSS
xline  A   B    VSS  dsa_ind_line                              $ tunes out the branch load on A
xwa    A   VSS       cparasitic   c=3f
xsh    A   EN   VSS  dsa_shunt05
.ends dsa_att05
