func: 14 GHz tone while the pins step through codes 0, 21, 42 and 63
* ----------------------------------------------------------------------------
* func.sp  whole-circuit function through four codes
* ----------------------------------------------------------------------------
.include ../spice/skydsa.sp
.param hold=15n trise=0.2n

* supply and control pins through 1 kohm, 0.2 ns edges
* code 21 is 010101, code 42 is 101010, code 63 is 111111
vvdd  vdd  0   {vdd}
vd0   c0   0   pwl(0 0 {hold} 0 {hold+trise} {vdd} {2*hold} {vdd} {2*hold+trise} 0 {3*hold} 0 {3*hold+trise} {vdd})
vd1   c1   0   pwl(0 0 {2*hold} 0 {2*hold+trise} {vdd})
vd2   c2   0   pwl(0 0 {hold} 0 {hold+trise} {vdd} {2*hold} {vdd} {2*hold+trise} 0 {3*hold} 0 {3*hold+trise} {vdd})
vd3   c3   0   pwl(0 0 {2*hold} 0 {2*hold+trise} {vdd})
vd4   c4   0   pwl(0 0 {hold} 0 {hold+trise} {vdd} {2*hold} {vdd} {2*hold+trise} 0 {3*hold} 0 {3*hold+trise} {vdd})
vd5   c5   0   pwl(0 0 {2*hold} 0 {2*hold+trise} {vdd})
rd0   c0   d0  1k
rd1   c1   d1  1k
rd2   c2   d2  1k
rd3   c3   d3  1k
rd4   c4   d4  1k
rd5   c5   d5  1k

* the whole circuit, its control block run in Icarus
.include ctrl_cosim.inc
xctrl  rstb ps si sclk le d0 d1 d2 d3 d4 d5 so b0 b1 b2 b3 b4 b5  vdd  0  dsa_ctrl_cosim
xdut   rfin rfout b0 b1 b2 b3 b4 b5  vdd  0  skydsa_rf
.include parallel_pins.inc

* 14 GHz tone at -20 dBm available, 50 ohm ports
v1  p1     0      sin(0 63.2m 14e9)
r1  p1     rfin   50
r2  rfout  0      50

.options method=gear reltol=1e-4
* KLU in place of Sparse 1.3: the extracted leaves' resistor networks make the
* matrix large, and KLU factors it in a third of the time (Design failures, entry 28)
.options klu
.save v(rfout)
.tran 1p 60n 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata func.txt v(rfout)
.endc
.end
