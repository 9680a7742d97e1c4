p1db: compression of a 14 GHz tone at -20 and +5 dBm in codes 0 and 63
* ----------------------------------------------------------------------------
* p1db.sp  compression at +5 dBm
* ----------------------------------------------------------------------------
.include ../spice/skydsa.sp

* one copy per state and power, each with its own ports
* -20 dBm available is 63.2 mV peak EMF, +5 dBm is 1.125 V
vvdd  vdd  0  {vdd}

* Each copy's bit lines are held as the sg13g2_buf_1 outputs of dsa_ctrl hold
* them in parallel mode, at the rail through 2 kohm (ctrl_bridge). The four
* copies of the block's 560 transistors made this run four times longer.
vlo   lo   0  0
vhi   hi   0  {vdd}
rlo   lo   blo  2k
rhi   hi   bhi  2k

xref_low   in_ref_low   out_ref_low   blo blo blo blo blo blo  vdd  0  skydsa_rf
xref_high  in_ref_high  out_ref_high  blo blo blo blo blo blo  vdd  0  skydsa_rf
xfs_low    in_fs_low    out_fs_low    bhi bhi bhi bhi bhi bhi  vdd  0  skydsa_rf
xfs_high   in_fs_high   out_fs_high   bhi bhi bhi bhi bhi bhi  vdd  0  skydsa_rf

vs1  s1  0  sin(0 63.2m 14e9)
vs2  s2  0  sin(0 1.125 14e9)
vs3  s3  0  sin(0 63.2m 14e9)
vs4  s4  0  sin(0 1.125 14e9)
rs1  s1  in_ref_low   50
rs2  s2  in_ref_high  50
rs3  s3  in_fs_low    50
rs4  s4  in_fs_high   50
rl1  out_ref_low   0  50
rl2  out_ref_high  0  50
rl3  out_fs_low    0  50
rl4  out_fs_high   0  50

.options method=gear reltol=1e-4
* KLU in place of Sparse 1.3: the extracted leaves' resistor networks make the
* matrix large, and KLU factors it in a third of the time (Design failures, entry 28)
.options klu
.save v(out_ref_low) v(out_ref_high) v(out_fs_low) v(out_fs_high)
.tran 1p 6n 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata p1db.txt v(out_ref_low) v(out_ref_high) v(out_fs_low) v(out_fs_high)
.endc
.end
