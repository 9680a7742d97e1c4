sp64: S-parameters of all 64 states, 10 to 18 GHz
* ----------------------------------------------------------------------------
* sp64.sp  S-parameters of all 64 states
* ----------------------------------------------------------------------------
.include ../spice/skydsa.sp
.csparam level = {vdd}

* supply and control pins through 1 kohm
vvdd  vdd  0  {vdd}
vd0   c0   0  0
vd1   c1   0  0
vd2   c2   0  0
vd3   c3   0  0
vd4   c4   0  0
vd5   c5   0  0
rd0   c0   d0  1k
rd1   c1   d1  1k
rd2   c2   d2  1k
rd3   c3   d3  1k
rd4   c4   d4  1k
rd5   c5   d5  1k

xdut  rfin  rfout  d0 d1 d2 d3 d4 d5  vdd  0  skydsa

* 50 ohm ports
v1  p1  0  dc 0 ac 1
r1  p1  rfin   50
v2  p2  0  dc 0 ac 0
r2  p2  rfout  50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
shell rm -f sp64.txt
let code = 0
while code < 64
  setplot const
  let rest = code
  let b0 = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let b1 = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let b2 = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let b3 = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let b4 = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let b5 = rest - 2*floor(rest/2)
  let level0 = b0*level
  let level1 = b1*level
  let level2 = b2*level
  let level3 = b3*level
  let level4 = b4*level
  let level5 = b5*level
  alter vd0 dc = level0
  alter vd1 dc = level1
  alter vd2 dc = level2
  alter vd3 dc = level3
  alter vd4 dc = level4
  alter vd5 dc = level5
  alter v1 ac = 1
  alter v2 ac = 0
  ac lin 17 10e9 18e9
  wrdata sp64.txt v(rfin) v(rfout)
  destroy
  alter v1 ac = 0
  alter v2 ac = 1
  ac lin 17 10e9 18e9
  wrdata sp64.txt v(rfin) v(rfout)
  destroy
  setplot const
  let code = code + 1
end
.endc
.end
