* ----------------------------------------------------------------------------
* skydsa.sp  6-bit 0.5 dB step attenuator, top level
* ----------------------------------------------------------------------------
* Control block, drivers and cells, so that the cascade of cells is the whole
* RF path. With PS and LE tied high, D0 to D5 control the bits from the
* release of RSTB, which must be held low while the supply rises.
.include dsa_ind_line.sp
.include dsa_ind_line2.sp
.include dsa_ind_trim.sp
.include dsa_ind_port.sp
.include dsa_ind_arm.sp
.include dsa_ctrl.sp
.include dsa_drv.sp
.include dsa_shunt05.sp
.include dsa_shunt1.sp
.include dsa_shunt2.sp
.include dsa_pi4.sp
.include dsa_pi8.sp
.include dsa_spdt16.sp
.include dsa_thru16.sp
.include dsa_pad16.sp
.include dsa_att05.sp
.include dsa_att1.sp
.include dsa_att2.sp
.include dsa_att4.sp
.include dsa_att8.sp
.include dsa_att16.sp

.subckt skydsa RFIN RFOUT D0 D1 D2 D3 D4 D5 PS SI SCLK LE SO RSTB VDD VSS
xctrl  RSTB PS SI SCLK LE D0 D1 D2 D3 D4 D5 SO b0 b1 b2 b3 b4 b5 VDD VSS  dsa_ctrl
xrf    RFIN RFOUT b0 b1 b2 b3 b4 b5 VDD VSS  skydsa_rf
.ends skydsa

* RF path and its bit drivers, from the applied code B0 to B5
.subckt skydsa_rf RFIN RFOUT B0 B1 B2 B3 B4 B5 VDD VSS

* bit drivers
xdrv0  B0  en0  enb0  VDD  VSS  dsa_drv
xdrv1  B1  en1  enb1  VDD  VSS  dsa_drv
xdrv2  B2  en2  enb2  VDD  VSS  dsa_drv
xdrv3  B3  en3  enb3  VDD  VSS  dsa_drv
xdrv4  B4  en4  enb4  VDD  VSS  dsa_drv
xdrv5  B5  en5  enb5  VDD  VSS  dsa_drv

* RF cascade, port cells first
xatt4   RFIN  n1     en3  enb3  VSS  dsa_att4
xatt1   n1    n2     en1        VSS  dsa_att1
xatt16  n2    n3     en5  enb5  VSS  dsa_att16
xatt2   n3    n4     en2        VSS  dsa_att2
xatt8   n4    n5     en4  enb4  VSS  dsa_att8
xatt05  n5    RFOUT  en0        VSS  dsa_att05

.ends skydsa_rf
