nf: noise figure of the reference state, 10 to 18 GHz
* ----------------------------------------------------------------------------
* nf.sp  reference-state noise figure
* ----------------------------------------------------------------------------
.include ../spice/skydsa.sp

* supply and control pins through 1 kohm, code 0
vvdd  vdd  0  {vdd}
vd    c    0  0
rd0   c    d0  1k
rd1   c    d1  1k
rd2   c    d2  1k
rd3   c    d3  1k
rd4   c    d4  1k
rd5   c    d5  1k

xdut  rfin  rfout  d0 d1 d2 d3 d4 d5  ps si sclk le so rstb  vdd  0  skydsa
.include parallel_pins.inc

* noiseless 50 ohm ports
* ngspice would take the port noise at the circuit temperature, not at 290 K,
* so the ports are silent and the source noise is added back in the reduction.
v1  p1     0      dc 0 ac 1
r1  p1     rfin   50  noisy=0
r2  rfout  0      50  noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 17 10e9 18e9
wrdata nf_gain.txt v(rfout)
noise v(rfout) v1 lin 17 10e9 18e9
setplot noise1
wrdata nf_noise.txt onoise_spectrum
.endc
.end
