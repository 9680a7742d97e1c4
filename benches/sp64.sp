sp64: S-parameters of all 64 states, 10 to 18 GHz
* ----------------------------------------------------------------------------
* sp64.sp  S-parameters of all 64 states
* ----------------------------------------------------------------------------
.include ../spice/skydsa.sp
.csparam level = {vdd}

* supply, and the six bit lines of dsa_ctrl
* In parallel mode with LE high the control block passes D0 to D5 to its bit
* lines, which are DC levels in an AC analysis. They are driven here as its
* sg13g2_buf_1 outputs drive them, from the rail through 2 kohm (ctrl_bridge),
* because the block's 560 transistors made each code's operating point ten
* times longer and the 105 runs of this bench the longest part of the run.
vvdd  vdd  0  {vdd}
vb0   c0   0  0
vb1   c1   0  0
vb2   c2   0  0
vb3   c3   0  0
vb4   c4   0  0
vb5   c5   0  0
rb0   c0   b0  2k
rb1   c1   b1  2k
rb2   c2   b2  2k
rb3   c3   b3  2k
rb4   c4   b4  2k
rb5   c5   b5  2k

xdut  rfin  rfout  b0 b1 b2 b3 b4 b5  vdd  0  skydsa_rf

* 50 ohm ports
v1  rfin   0  dc 0 ac 1 portnum 1 z0 50
v2  rfout  0  dc 0 ac 1 portnum 2 z0 50

* The port voltages that a 1 V source behind 50 ohm would give, forward
* then reverse, so that one operating point serves both ports of a code.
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
  alter vb0 dc = level0
  alter vb1 dc = level1
  alter vb2 dc = level2
  alter vb3 dc = level3
  alter vb4 dc = level4
  alter vb5 dc = level5
  sp lin 17 10e9 18e9
  let rfin = (1 + s_1_1)/2
  let rfout = s_2_1/2
  wrdata sp64.txt rfin rfout
  let rfin = s_1_2/2
  let rfout = (1 + s_2_2)/2
  wrdata sp64.txt rfin rfout
  destroy
  setplot const
  let code = code + 1
end
.endc
.end
