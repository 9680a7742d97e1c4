cell_drv: bit driver edges, skew and rest current
* ----------------------------------------------------------------------------
* cell_drv.sp  bit driver edges, skew and rest current
* ----------------------------------------------------------------------------
.include ../spice/dsa_ind_port.sp
.include ../spice/dsa_ind_arm.sp
.include ../spice/dsa_spdt16.sp
.include ../spice/dsa_thru16.sp
.include ../spice/dsa_pad16.sp
.include ../spice/dsa_att16.sp
.include ../spice/dsa_drv.sp
.csparam vddc={vdd}

* supply and input, D through 1 kohm
vsup  vdd  0     {vdd}
vd    dsrc 0     pulse(0 {vdd} 2n 0.2n 0.2n 100n 400n)
rd    dsrc d     1k
xdrv  d    en    enb   vdd 0 dsa_drv

* load: the 16 dB cell, whose feeds draw the most charge, between 50 ohm ports
* The sense sources split the load current (switch gate tunnelling) from the driver's own.
ven   en   enl   0
venb  enb  enbl  0
xload a    b     enl   enbl  0  dsa_att16
ra    a    0     50
rb    b    0     50

.control
set num_threads=1
option method=gear reltol=1e-4
save v(d) v(en) v(enb) i(vsup) i(ven) i(venb)
tran 2p 202n 0 20p

* figures
* Edge measures start at 1 ns, after any start-up transient. D rises at 2 ns
* and falls at 102 ns, and each state rests 80 ns (about 20 gate time
* constants at slow_cold) before its current window.
let vlo = 0.1*vddc
let vmid = 0.5*vddc
let vhi = 0.9*vddc
let fail = 1e9
let tr_en = fail
let tf_en = fail
let tr_enb = fail
let tf_enb = fail
let t_en_r = fail
let t_en_f = fail
let t_enb_r = fail
let t_enb_f = fail
let i_hi = fail
let i_lo = fail
let il_hi = fail
let il_lo = fail
meas tran tr_en   trig v(en)  val=$&vlo td=1n rise=1 targ v(en)  val=$&vhi td=1n rise=1
meas tran tf_en   trig v(en)  val=$&vhi td=1n fall=1 targ v(en)  val=$&vlo td=1n fall=1
meas tran tf_enb  trig v(enb) val=$&vhi td=1n fall=1 targ v(enb) val=$&vlo td=1n fall=1
meas tran tr_enb  trig v(enb) val=$&vlo td=1n rise=1 targ v(enb) val=$&vhi td=1n rise=1
meas tran t_en_r  when v(en)=$&vmid td=1n rise=1
meas tran t_en_f  when v(en)=$&vmid td=1n fall=1
meas tran t_enb_f when v(enb)=$&vmid td=1n fall=1
meas tran t_enb_r when v(enb)=$&vmid td=1n rise=1
meas tran i_hi    avg i(vsup) from=82n to=102n
meas tran i_lo    avg i(vsup) from=182n to=202n
let iload = i(ven)+i(venb)
meas tran il_hi   avg iload from=82n to=102n
meas tran il_lo   avg iload from=182n to=202n

let failed = (tr_en eq fail) + (tf_en eq fail) + (tr_enb eq fail) + (tf_enb eq fail)
let failed = failed + (t_en_r eq fail) + (t_en_f eq fail) + (t_enb_r eq fail) + (t_enb_f eq fail)
let failed = failed + (i_hi eq fail) + (i_lo eq fail) + (il_hi eq fail) + (il_lo eq fail)
let tr_en_ns = tr_en*1e9
let tf_en_ns = tf_en*1e9
let tr_enb_ns = tr_enb*1e9
let tf_enb_ns = tf_enb*1e9
let skew_rise = abs(t_en_r-t_enb_f)
let skew_fall = abs(t_en_f-t_enb_r)
let skew_ps = 1e12*(skew_rise > skew_fall ? skew_rise : skew_fall)
let idd_hi_na = -1e9*i_hi
let idd_lo_na = -1e9*i_lo
let idd_drv_hi_na = -1e9*(i_hi+il_hi)
let idd_drv_lo_na = -1e9*(i_lo+il_lo)
* Any failed measure fails every figure, so no stale value can pass.
if failed > 0
  let tr_en_ns = 1e9
  let tf_en_ns = 1e9
  let tr_enb_ns = 1e9
  let tf_enb_ns = 1e9
  let skew_ps = 1e9
  let idd_hi_na = 1e9
  let idd_lo_na = 1e9
  let idd_drv_hi_na = 1e9
  let idd_drv_lo_na = 1e9
end
echo "meas_failed = $&failed"
echo "tr_en_ns = $&tr_en_ns"
echo "tf_en_ns = $&tf_en_ns"
echo "tr_enb_ns = $&tr_enb_ns"
echo "tf_enb_ns = $&tf_enb_ns"
echo "skew_ps = $&skew_ps"
echo "idd_lo_na = $&idd_lo_na"
echo "idd_hi_na = $&idd_hi_na"
echo "idd_drv_lo_na = $&idd_drv_lo_na"
echo "idd_drv_hi_na = $&idd_drv_hi_na"
.endc
.end
