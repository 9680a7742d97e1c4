* ----------------------------------------------------------------------------
* wiring_broken.sp  RF path broken between the 2 and 8 dB cells
* ----------------------------------------------------------------------------
.include ../../spice/dsa_drv.sp
.include ../../spice/dsa_att05.sp
.include ../../spice/dsa_att1.sp
.include ../../spice/dsa_att2.sp
.include ../../spice/dsa_att4.sp
.include ../../spice/dsa_att8.sp
.include ../../spice/dsa_att16.sp

.subckt skydsa_rf RFIN RFOUT B0 B1 B2 B3 B4 B5 VDD VSS
xdrv0  B0  en0  enb0  VDD  VSS  dsa_drv
xdrv1  B1  en1  enb1  VDD  VSS  dsa_drv
xdrv2  B2  en2  enb2  VDD  VSS  dsa_drv
xdrv3  B3  en3  enb3  VDD  VSS  dsa_drv
xdrv4  B4  en4  enb4  VDD  VSS  dsa_drv
xdrv5  B5  en5  enb5  VDD  VSS  dsa_drv

xatt4   RFIN  n1     en3  enb3  VSS  dsa_att4
xatt1   n1    n2     en1        VSS  dsa_att1
xatt16  n2    n3     en5  enb5  VSS  dsa_att16
xatt2   n3    n4     en2        VSS  dsa_att2
xatt8   n4b   n5     en4  enb4  VSS  dsa_att8
xatt05  n5    RFOUT  en0        VSS  dsa_att05
.ends skydsa_rf
