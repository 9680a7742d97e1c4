* ----------------------------------------------------------------------------
* inductor2.lib  two-branch ladder for the kit's one-turn spiral
* ----------------------------------------------------------------------------
* Z = rs + jw ls + (rp jw lp) / (rp + jw lp). Every instance must give the four
* values that python3 -m skydsa.spiral fits to the drawn layout. Their defaults
* name no parameter, so an instance without them stops ngspice with "Undefined
* parameter" instead of simulating a made-up spiral.
* The fit follows R and L over 10 to 18 GHz, so rs and ls + lp are not the
* layout's DC values. w, s, d and nr_r are the kit's layout parameters and do
* not enter the ladder. SUB is carried for the kit's pin order only.
* Both resistors follow TopMetal2, TC1RSTM2 3800 ppm/K at 27 C (SG13G2 Process
* Specification, Section 2.13).
.subckt inductor2 LA LB SUB w=2u s=2.1u d=15.48u nr_r=1
+ ls=inductor2_needs_ls rs=inductor2_needs_rs lp=inductor2_needs_lp rp=inductor2_needs_rp
.model inductor2_tm2 r tc1=3.8e-3 tnom=27
lser  LA    mid   {ls}
rser  mid   par   inductor2_tm2 r={rs}
lpar  par   LB    {lp}
rpar  par   LB    inductor2_tm2 r={rp}
.ends inductor2
