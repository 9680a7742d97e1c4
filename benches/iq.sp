iq: quiescent supply current in codes 0, 21, 42 and 63
* ----------------------------------------------------------------------------
* iq.sp  quiescent supply current
* ----------------------------------------------------------------------------
.include ../spice/skydsa.sp
.param hold=200n trise=0.2n

* supply and control pins through 1 kohm, 0.2 ns edges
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

xdut  rfin  rfout  d0 d1 d2 d3 d4 d5  ps si sclk le so rstb  vdd  0  skydsa
.include parallel_pins.inc

* terminated ports, no tone
r1  rfin   0  50
r2  rfout  0  50

.options method=gear reltol=1e-4
.save i(vvdd)
.tran 0.1n 800n 0 1n

* rest current over the last 50 ns of each hold
.control
set num_threads=1
run
meas tran i_code0  avg i(vvdd) from=150n to=200n
meas tran i_code21 avg i(vvdd) from=350n to=400n
meas tran i_code42 avg i(vvdd) from=550n to=600n
meas tran i_code63 avg i(vvdd) from=750n to=800n
compose currents values i_code0 i_code21 i_code42 i_code63
let idd_ua = -1e6*vecmin(currents)
print idd_ua
.endc
.end
