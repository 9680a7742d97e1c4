* ----------------------------------------------------------------------------
* dsa_ind.sp  lumped model of the inductor2 spiral
* ----------------------------------------------------------------------------
* Estimate only, since the kit has no inductor model for ngspice. L is the
* current-sheet formula of a one-turn octagon and R is proportional to turn
* length over width. Both are scaled so that the PCell's default geometry
* (w 2u, d 15.48u) returns the PCell's own estimate, 33.303 pH and 577.7 mohm.
* That R is 2.3 times the DC value of TopMetal2 and is taken as the RF value.
* Oxide and fringe to substrate are taken as 5 aF/um2 of turn area, half
* of it placed at each end.
.subckt dsa_ind A B VSS w=10u d=60u
.param davg    = {d + w}
.param rho     = {w / (d + 2*w)}
.param lsheet  = {0.6283e-6 * davg * 1.07 * (ln(2.29/rho) + 0.19*rho*rho)}
.param ltrim   = 0.9122
.param rsquare = 0.02104
.param cox     = {5e-6 * 3.1416 * davg * w}

l1    A  n  {ltrim * lsheet}
r1    n  B  {rsquare * 3.1416 * davg / w}
xca   A  VSS  cparasitic c={cox / 2}
xcb   B  VSS  cparasitic c={cox / 2}
.ends dsa_ind
