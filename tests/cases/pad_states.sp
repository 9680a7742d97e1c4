pad_states: a 50 ohm line, then the same line behind a 3 dB pad and 5 ps more line
* ----------------------------------------------------------------------------
* pad_states.sp  two ideal states with known loss and phase
* ----------------------------------------------------------------------------
* State 0 is 10 ps of line. State 1 is an exact 3 dB T pad
* (R1 8.5500, R2 141.93 ohm), then 15 ps of line, so it reads
* 3.000 dB and -18 degrees at 10 GHz against state 0.

v10  p10  0  dc 0 ac 1
r10  p10  a0  50
t0   a0 0 b0 0  z0=50 td=10p
r20  b0   p20  50
v20  p20  0  dc 0 ac 0

v11  p11  0  dc 0 ac 1
r11  p11  a1  50
ra   a1   m   8.5500
rb   m    0   141.93
rc   m    n   8.5500
t1   n 0 b1 0  z0=50 td=15p
r21  b1   p21  50
v21  p21  0  dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
set appendwrite
shell rm -f pad_states.txt
ac lin 9 10e9 18e9
let vin = v(a0)
let vout = v(b0)
wrdata pad_states.txt vin vout
alter v10 ac = 0
alter v20 ac = 1
alter v11 ac = 0
alter v21 ac = 1
ac lin 9 10e9 18e9
let vin = v(a0)
let vout = v(b0)
wrdata pad_states.txt vin vout
alter v10 ac = 1
alter v20 ac = 0
alter v11 ac = 1
alter v21 ac = 0
ac lin 9 10e9 18e9
let vin = v(a1)
let vout = v(b1)
wrdata pad_states.txt vin vout
alter v10 ac = 0
alter v20 ac = 1
alter v11 ac = 0
alter v21 ac = 1
ac lin 9 10e9 18e9
let vin = v(a1)
let vout = v(b1)
wrdata pad_states.txt vin vout
.endc
.end
