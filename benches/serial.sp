serial: code 32 shifted in and latched while a 14 GHz tone passes at code 31, then RSTB
* ----------------------------------------------------------------------------
* serial.sp  serial load and reset with the logic at transistor level
* ----------------------------------------------------------------------------
.include ../spice/skydsa.sp
.param trise=0.2n tsclk=20n tle=120.5n treset=155n tstop=170n ttone=100n

* ----------------------------------------------------------------------------
* Control pins, through 1 kohm with 0.2 ns edges
* ----------------------------------------------------------------------------
* Parallel code 31 at power-up, LE low at 2 ns and PS low at 3 ns. Code 32
* (100000) is then shifted in, most significant bit first, on SCLK rising at
* 10 to 110 ns, with SI changing on the falling edges. LE rises once the last
* falling edge is over, 10.5 ns after the last rising one, and RSTB falls at
* treset. RSTB follows the supply to the 20th power, so the operating point,
* found by stepping the supplies up from zero, starts from the state that
* RSTB leaves at power-up.
vvdd   vdd   0     {vdd}
vd     cd    0     {vdd}
vps    cps   0     pwl(0 {vdd} 3n {vdd} {3n+trise} 0)
vle    cle   0     pwl(0 {vdd} 2n {vdd} {2n+trise} 0 {tle} 0 {tle+trise} {vdd} {tle+10n} {vdd} {tle+10n+trise} 0)
vrstb  prstb 0     pwl(0 {vdd} {treset} {vdd} {treset+trise} 0)
brstb  crstb 0     v = v(prstb) * pow(max(v(vdd), 0) / {vdd}, 20)
vsi    csi   0     pwl(0 0 1n 0 {1n+trise} {vdd} {tsclk} {vdd} {tsclk+trise} 0)
vsclk  csclk 0     pulse(0 {vdd} {tsclk/2} {trise} {trise} {tsclk/2-trise} {tsclk} 6)
vd5    cd5   0     0
rd0    cd    d0    1k
rd1    cd    d1    1k
rd2    cd    d2    1k
rd3    cd    d3    1k
rd4    cd    d4    1k
rd5    cd5   d5    1k
rps    cps   ps    1k
rle    cle   len   1k
rrstb  crstb rstb  1k
rsi    csi   si    1k
rsclk  csclk sclk  1k

xdut   rfin  rfout  d0 d1 d2 d3 d4 d5  ps si sclk len so rstb  vdd  0  skydsa
xso    so    0      cparasitic  c=5f

* ----------------------------------------------------------------------------
* 14 GHz tone at -20 dBm available, 50 ohm ports
* ----------------------------------------------------------------------------
* The tone starts before the last SCLK period, so the shift is seen at code 31
* without 2 ps steps over the whole word.
v1     p1    0      sin(0 63.2m 14e9 {ttone})
r1     p1    rfin   50
r2     rfout 0      50

.options method=gear reltol=1e-4
* KLU in place of Sparse 1.3: the extracted leaves' resistor networks make the
* matrix large, and KLU factors it in a third of the time (Design failures, entry 28)
.options klu
* Newton's method from a zero start diverges on the control block's CMOS
* gates, so the operating point is found by stepping the supplies up, which
* also releases RSTB as at power-up.
.options noopiter gminsteps=0
* 1e12 ohm from every node to ground, for the nodes that Magic's resistance
* network of the large cells' leaves holds behind 1e9 to 1e13 ohm
.options rshunt=1e12
.save v(rfout) v(xdut.b0) v(xdut.b5) v(so) v(sclk) v(si) v(len) v(ps) v(rstb)
* The step is left to the truncation error, which holds it under 2.5 ps while
* the tone runs and lets it grow while only the pins move.
.tran 2p {tstop} 0 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata serial.txt v(rfout) v(xdut.b0) v(xdut.b5) v(so) v(sclk) v(si) v(len) v(ps) v(rstb)
.endc
.end
