settle: 14 GHz tone through the code change from 31 to 32
* ----------------------------------------------------------------------------
* settle.sp  settling after the code 31 to 32 edge
* ----------------------------------------------------------------------------
.include ../spice/skydsa.sp
.param tedge=5n trise=0.2n

* supply and control pins through 1 kohm, 0.2 ns edges at tedge
vvdd  vdd  0   {vdd}
vd0   c0   0   pwl(0 {vdd} {tedge} {vdd} {tedge+trise} 0)
vd1   c1   0   pwl(0 {vdd} {tedge} {vdd} {tedge+trise} 0)
vd2   c2   0   pwl(0 {vdd} {tedge} {vdd} {tedge+trise} 0)
vd3   c3   0   pwl(0 {vdd} {tedge} {vdd} {tedge+trise} 0)
vd4   c4   0   pwl(0 {vdd} {tedge} {vdd} {tedge+trise} 0)
vd5   c5   0   pwl(0 0 {tedge} 0 {tedge+trise} {vdd})
rd0   c0   d0  1k
rd1   c1   d1  1k
rd2   c2   d2  1k
rd3   c3   d3  1k
rd4   c4   d4  1k
rd5   c5   d5  1k

xdut  rfin  rfout  d0 d1 d2 d3 d4 d5  vdd  0  skydsa

* 14 GHz tone at -20 dBm available, 50 ohm ports
v1  p1     0      sin(0 63.2m 14e9)
r1  p1     rfin   50
r2  rfout  0      50

.options method=gear reltol=1e-4
.save v(rfout)
.tran 1p 55n 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata settle.txt v(rfout)
.endc
.end
