coupling of two spirals by sources, against a K element
* ----------------------------------------------------------------------------
* coupling_sources.sp  the coupling block's sources against a K element
* ----------------------------------------------------------------------------
.include INDUCTOR_LIB

.subckt spiral LA LB VSS
xl1  LA  LB  VSS  inductor2  ls=300p rs=1 lp=10p rp=1
.ends spiral

* K at the top level, where it reaches the ladders' series inductors
xka   in1   0   0   spiral
xkb   out1  0   0   spiral
k12   l.xka.xl1.lser  l.xkb.xl1.lser  0.05
v1    in1   0   ac 1
r1    out1  0   10

* the block's sources for M = 0.05 * 300 pH
.subckt pair A B
vk_xa  A     kb_A  0
bk_xa  kb_A  k_A   v = 0.015*v(kr_xb)
fk_xa  0     kr_xa vk_xa  1
lk_xa  kr_xa 0     1n
vk_xb  B     kb_B  0
bk_xb  kb_B  k_B   v = 0.015*v(kr_xa)
fk_xb  0     kr_xb vk_xb  1
lk_xb  kr_xb 0     1n
xa     k_A   0     0  spiral
xb     k_B   0     0  spiral
.ends pair
xp    in2   out2  pair
v2    in2   0   ac 1
r2    out2  0   10

.control
set num_threads=1
ac lin 5 10e9 18e9
let gap = mag(v(out1) - v(out2)) / mag(v(out1))
meas ac worst max gap
echo "gap $&worst" > coupling_sources.out
.endc
.end
