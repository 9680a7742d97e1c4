p1db_sweep: compression of a 14 GHz tone from -20 to +15 dBm in codes 0 and 63
* ----------------------------------------------------------------------------
* p1db_sweep.sp  input power sweep for the 1 dB compression point
* ----------------------------------------------------------------------------
.include ../spice/skydsa.sp

vvdd  vdd  0  {vdd}

* bit lines held as the sg13g2_buf_1 outputs of dsa_ctrl hold them in
* parallel mode, at the rail through 2 kohm (ctrl_bridge)
vlo   lo   0  0
vhi   hi   0  {vdd}
rlo   lo   blo  2k
rhi   hi   bhi  2k

xref  in_ref  out_ref  blo blo blo blo blo blo  vdd  0  skydsa_rf
xfs   in_fs   out_fs   bhi bhi bhi bhi bhi bhi  vdd  0  skydsa_rf

vsref  sref  0  sin(0 63.2m 14e9)
vsfs   sfs   0  sin(0 63.2m 14e9)
rsref  sref  in_ref  50
rsfs   sfs   in_fs   50
rlref  out_ref  0  50
rlfs   out_fs   0  50

.options method=gear reltol=1e-4
* KLU in place of Sparse 1.3: the extracted leaves' resistor networks make the
* matrix large, and KLU factors it in a third of the time (Design failures, entry 28)
.options klu
.save v(out_ref) v(out_fs)

* peak EMF for each available power, sqrt(8 * 50 ohm * P)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
shell rm -f p1db_sweep.txt
foreach dbm -20 -10 -5 0 3 5 7 9 11 13 15
  let emf = sqrt(400 * 1e-3 * 10^($dbm / 10))
  alter @vsref[sin] = [ 0 $&emf 14e9 ]
  alter @vsfs[sin] = [ 0 $&emf 14e9 ]
  tran 1p 6n 0 2p
  wrdata p1db_sweep.txt v(out_ref) v(out_fs)
  destroy
end
.endc
.end
