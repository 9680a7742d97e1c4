ctrl_bridge: output edges and resistance of the control block's bit buffer
* ----------------------------------------------------------------------------
* ctrl_bridge.sp  bit buffer into a driver, for the Icarus bridges
* ----------------------------------------------------------------------------
.include ../spice/dsa_drv.sp
.param trise=0.1n

* sg13g2_buf_1 drives each bit line of dsa_ctrl into dsa_drv
vvdd  vdd  0    {vdd}
vin   in   0    pwl(0 0 1n 0 {1n+trise} {vdd} 3n {vdd} {3n+trise} 0)
xbuf  bit  in   vdd  0    sg13g2_buf_1
xw    bit  0    cparasitic  c=6f
xdrv  bit  en   enb  vdd  0  dsa_drv

* output resistance from the slope of the output stage near each rail
xhi   outh  hi  vdd  0  sg13g2_buf_1
xlo   outl  lo  vdd  0  sg13g2_buf_1
vhi   hi    0   {vdd}
vlo   lo    0   0
vph   outh  0   {vdd*0.95}
vpl   outl  0   {vdd*0.05}

.options method=gear reltol=1e-4
.tran 1p 5n 0 2p
.csparam supply = {vdd}

.control
set num_threads=1
run
let low = 0.1*supply
let high = 0.9*supply
let half = 0.5*supply
meas tran rise_s trig v(bit) val=$&low rise=1 targ v(bit) val=$&high rise=1
meas tran fall_s trig v(bit) val=$&high fall=1 targ v(bit) val=$&low fall=1
meas tran delay_s trig v(in) val=$&half rise=1 targ v(bit) val=$&half rise=1
let rise_ps = rise_s*1e12
let fall_ps = fall_s*1e12
let delay_ps = delay_s*1e12
print rise_ps fall_ps delay_ps
op
let r_up_ohm = 0.05*supply/abs(i(vph))
let r_down_ohm = 0.05*supply/abs(i(vpl))
print r_up_ohm r_down_ohm
.endc
.end
