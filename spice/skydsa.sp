* ----------------------------------------------------------------------------
* skydsa.sp  6-bit 0.5 dB step attenuator, top level
* ----------------------------------------------------------------------------
* Cells and drivers only, so that the cascade of cells is the whole RF path.
.include dsa_ind_line.sp
.include dsa_ind_line2.sp
.include dsa_ind_port.sp
.include dsa_ind_arm.sp
.include dsa_drv.sp
.include dsa_shunt05.sp
.include dsa_shunt1.sp
.include dsa_shunt2.sp
.include dsa_att05.sp
.include dsa_att1.sp
.include dsa_att2.sp
.include dsa_att4.sp
.include dsa_att8.sp
.include dsa_att16.sp

.subckt skydsa RFIN RFOUT D0 D1 D2 D3 D4 D5 VDD VSS

* bit drivers
xdrv0  D0  en0  enb0  VDD  VSS  dsa_drv
xdrv1  D1  en1  enb1  VDD  VSS  dsa_drv
xdrv2  D2  en2  enb2  VDD  VSS  dsa_drv
xdrv3  D3  en3  enb3  VDD  VSS  dsa_drv
xdrv4  D4  en4  enb4  VDD  VSS  dsa_drv
xdrv5  D5  en5  enb5  VDD  VSS  dsa_drv

* RF cascade, port cells first
xatt4   RFIN  n1     en3  enb3  VSS  dsa_att4
xatt1   n1    n2     en1        VSS  dsa_att1
xatt16  n2    n3     en5  enb5  VSS  dsa_att16
xatt2   n3    n4     en2        VSS  dsa_att2
xatt8   n4    n5     en4  enb4  VSS  dsa_att8
xatt05  n5    RFOUT  en0        VSS  dsa_att05

.ends skydsa
