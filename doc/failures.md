# Design failures

Each entry gives what failed, its cause and the fix. Figures are from runs of
`signoff sim` on the benches named, on the schematic netlists unless an entry says that
the leaves were extracted. Entries 1 and 2 report runs of the first cuts made before
commit 634af48, which holds the fixes, and entry 3 reports the 2 dB cell of commit
b8af67a on its own bench. From entry 7 on, each entry names the commit of its figures.

## 1. Port B of the large cells was left unmatched
The first cuts of dsa_att4, dsa_att8 and dsa_att16 were tuned on cell benches that drove
port A only. The search made the two line inductors of each cell unequal, which matched
port A and left port B at 18.5 dB (4 and 8 dB cells) and 10.9 dB (16 dB cell) of return
loss in the reference state. In the cascade the 16 dB cell's port B faces the 2 dB
cell, whose attenuated state reflects with |S11| near 0.22, and the two reflections
added 0.34 dB to the 2 dB step at 10 GHz, fast_cold. The model counted 7 non-monotone
code pairs at fast_cold (31 to 32 at -0.32 dB). The cell benches now drive both ports
and report the worse one, and each cell has equal inductors on its two ports. The
16 dB cell keeps 14 to 19 dB in reference, since the series resistance of its two
through switches sets a floor. At fast_cold the worst step improved from -0.32 to
-0.25 dB, still with 7 non-monotone pairs, which entry 2 removed.

## 2. Shunt steps were centred on the wrong load
The 1 and 2 dB cells were centred on their own 50 ohm benches. In the cascade their
neighbours' reflections add a positive error that is largest at 10 GHz (+0.16 dB on
the 1 dB bit and +0.32 dB on the 2 dB bit at tt), and the resistor corner spreads the
2 dB cell by about 0.2 dB either way. Bits 0 to 4 then summed to more than the 16 dB bit
at fast_cold. The branch resistors of the 1 and 2 dB cells were raised, and R_s of the
4, 8 and 16 dB cells was raised, so that each step is centred on its cascade load rather
than on 50 ohm. After the estimated wire loads of the large cells were added, the 1 and
2 dB branches were trimmed once more. In the CI run on commit 487a89e the smallest step of
the model is +0.10 dB at fast_cold and +0.16 dB or more at the other corners, and the
RMS amplitude error is at most 0.39 dB (schematic).

## 3. The 2 dB shunt cell cannot hold its step over the resistor corner
A shunt-only cell loses 20 log(1 + Z0 / 2R), so its step follows the absolute value of
rppd and switch resistance, about 1.8 dB for each unit of relative change at 2 dB. On
its own the cell spans -0.19 to +0.19 dB over the five corners, against the plan's
per-bit 0.1 dB. Minimum-length rppd segments, whose head resistance does not follow the
sheet corner, halve the spread that long resistors would give, and the cascade is
centred as in entry 2. No fix within the technique removes the spread. The bit errors
are printed by sp64 at every corner.

## 4. Junction perimeters were written in two conventions
The first cuts of the cells used perimeters without the gate edge, while the driver
followed the kit. Every MOSFET now has AS, AD, PS and PD from the kit's own formula for
an even finger count, the one the kit uses when no areas are given. The steps moved by
under 0.01 dB.

## 5. Quiescent-current measure printed twice
The iq bench first computed the worst current with a `.meas ... param=` line. ngspice
evaluated it once after the run and again at the end of the control block, and the
second evaluation failed, so the figure read as missing. The measures now run inside the
control block, and the worst is taken with `vecmin` over a composed vector.

## 6. Tone amplitude read 0.26 % low
The first envelope detector interpolated the transient onto a uniform grid. At 2 ps
steps a 14 GHz tone has 36 points a period, and linear interpolation cut the peak by
0.26 %. The amplitude is now a least-squares fit of cosine, sine and offset to the
simulator's own time points, which is exact for a pure tone.

## 7. The 16 dB cell tilted the 1 and 2 dB steps
The 16 dB cell had one L-C-L section on each port and its two 80 um through switches
(7.8 ohm each at tt) in series at its middle. The series resistance held its return loss
to 14.1 to 19.2 dB in reference and 15.2 to 24.0 dB attenuated over the five corners
(cell_att16). Its reflection met the attenuated 2 dB cell and tilted the 2 dB step by
0.40 to 0.51 dB across the band, and the 1 dB step by 0.20 to 0.26 dB (sp64).

Each arm of the cell is now a two-section lumped line on two equal 352 pH spirals. The
110 um through switches sit at the two ends of the line, far enough apart that their
reflections largely cancel. The pi arm carries the same spirals between its switches with
the 16 dB pad in the middle, so both arms have the same delay and the step keeps its phase.
The cell bench gives at least 20.0 dB of return loss in both states at every corner and
22.5 dB at tt, with the reference loss at 18 GHz down from 1.36 to 1.26 dB at tt.

The delay of the cell turned out to matter as much as its match. The reflections of the
1 and 4 dB cells reach the 2 dB cell through the 16 dB cell, at a phase set by its delay.
A study on the cascade model showed that an ideally matched 16 dB cell of 30 ps still
tilts the 2 dB step by 0.3 dB at tt, while one of 15 to 20 ps leaves under 0.1 dB. A first
version of the new cell, with 30 ps and 22 to 25 dB of return loss, halved the tilt and no
more. The cell was then tuned against the cascade model as well as its bench, to about
23 ps. The 2 dB step now tilts by 0.05 to 0.15 dB and the 1 dB step by 0.03 to 0.07 dB
(sp64 at five corners, schematic, commit 2a0a162, with the small cells as they stood
before entry 9). Any later change to the spirals of this cell must be
checked on the cascade.

## 8. The heads rule unbalanced the steps
Every rppd was moved to a length of 1.6 um, so that its two heads are under 15 % of its
value and the corners move it as far as silicon will. With the steps as centred before,
the model found 6 non-monotone code pairs at fast_cold, the smallest step -0.147 dB at
the 7 to 8 carry, and an RMS amplitude error of 0.444 dB (model bench, schematic, on
commit e334991 with the large cells' resistors resized). The short resistors had hidden
half of the sheet spread. The fix is the biasing of entry 9.

## 9. Biases alone could not hold both rows beside the old 16 dB cell
The steps were biased by a search over the shunt-leaf sizes, the spirals of the small
cells and R_s of the large cells, run on the cascade model at five corners. With the old
16 dB cell it reached a smallest step of 0.28 dB but an RMS amplitude error of 0.48 to
0.50 dB at slow_hot (schematic leaves). With the leaves drawn and extracted and C_B free
to grow, it reached 0.30 dB and 0.393 dB, 0.418 dB in the worst mismatch sample at
slow_hot (commit dcc8367). The cause was the tilt of entry 7, which the biases can only
share between the corners. With the rebuilt 16 dB cell the same search gave a smallest
step of 0.29 dB and a worst RMS error of 0.366 dB, and 0.406 dB with mismatch (CI run on
commit a7454cf). The 4 and 8 dB cells were then rematched over the corners, to at least
19.3 dB of return loss in both states at every corner (cell benches), and the search was
run once more. That is the design of the CI run named in SKYDSA datasheet, Section 3.

## 10. The driver was too weak for the rebuilt 16 dB cell
The driver had been cut to 2 um NMOS and 4 um PMOS, sized from the gate feeds of the first
cells. The rebuilt 16 dB cell has wider switches and lower feeds, which draw 0.31 mA from
EN at an edge. Its EN edge then took 0.92 ns at slow_hot and the skew reached 54 ps, over
the 50 ps of the driver_skew row (cell_drv, extracted driver, commit 3b728a1). The devices are now 4 um
and 8 um, which give 38 ps of skew and 0.11 ns edges at slow_hot.

## 11. The 2 dB cell's phase at the fast, wcs crossing
At the crossing fast_cold_wcs the RMS phase error of the whole circuit was 3.89 deg at 18
GHz, over the 3 deg of the stretch row (sp64, extracted leaves, commit 80e3a82). The cell
benches at the same corner give the 2 dB cell -4.14 deg at 18 GHz, the 1 dB cell -2.86 deg
and the 0.5 dB cell -1.07 deg, against +0.17 and +0.83 deg for the 4 and 8 dB cells. R_sh
and C_B of the shunt cells are both at their high ends there and the fast switch has its
lowest Ron, so the attenuated branch is at its most capacitive, while the reference state,
set by Coff, barely moves.

The first attempt shrank C_B of dsa_shunt2 from 36 to 30 fF and widened R_sh from 2.70 to
2.78 um (180 to 175 ohm) to hold the step at mid-band (commit cec4446). The 2 dB cell then
gives -2.69 deg at 18 GHz at fast_cold_wcs and the whole circuit 3.04 deg, still over the
row. The smaller C_B also tilts the 2 dB step down across the band by about 0.05 dB, which
a change of R_sh can move between the corners but not remove. The RMS amplitude error rose
from 0.348 to 0.388 dB at slow_hot (0.419 dB in the worst of 20 mismatch samples) and the
model's smallest step fell from 0.299 to 0.258 dB at fast_cold. These figures are from
sp64, model and cell_att2 at the five corners and the three crossings, with the leaves
extracted. The circuit was put back as it stood.

The second attempt split the correction between two cells (commit 0129334). The pad
capacitors of the 16 dB cell's pi arm were cut from 53 to 45 fF, so that its attenuated
state leads by 2.0 to 3.2 deg at 18 GHz at the five corners (cell_att16) while its
reference state, and with it the delay that entry 7 tuned, is unchanged. The lead is
nearly the same at every corner, whereas the lag that it has to offset is largest at
fast_cold_wcs, so the lead was kept small enough to hold slow_hot and cross_hot under the
stretch bar. The rest came from the 2 dB cell, whose C_B went from 36 to 34 fF with R_sh
at 2.71 um (179 ohm). The 2 dB cell gives -3.73 deg at 18 GHz at fast_cold_wcs. The 16 dB
cell's own step at 18 GHz falls by 0.035 to 0.067 dB (cell_att16), which moves it towards
its nominal value, since that bit is biased high. The figures of the whole circuit are
given in the following table, from sp64 (the mismatch row is the worst of 20 samples),
model and nf at the five corners and sp64 and model at the three crossings, with the
leaves extracted.

| figure | tt | slow_hot | slow_cold | fast_cold | cross_hot | fast_cold_wcs | fast_hot_low | slow_cold_bcs |
|---|---|---|---|---|---|---|---|---|
| RMS phase error (deg) | 1.50 | 2.09 | 1.97 | 1.58 | 1.93 | 2.73 | 1.74 | 1.29 |
| RMS amplitude error (dB) | 0.185 | 0.365 | 0.307 | 0.352 | 0.252 | 0.256 | 0.192 | 0.292 |
| RMS amplitude error, mismatch (dB) | 0.220 | 0.396 | 0.338 | 0.392 | 0.304 | | | |
| return loss (dB) | 13.5 | 13.0 | 13.4 | 13.2 | 13.0 | 12.9 | 14.1 | 13.4 |
| smallest step, model (dB) | 0.322 | 0.290 | 0.301 | 0.296 | 0.326 | 0.308 | 0.324 | 0.340 |
| noise figure (dB) | 3.09 | 4.57 | 2.76 | 2.25 | 4.67 | | | |

No code pair is non-monotone at any of the eight corners. Against commit 80e3a82 the RMS
amplitude error rose by 0.017 dB at slow_hot and at slow_cold, from the smaller C_B's tilt
on the 2 dB step, and the smallest step at fast_cold fell from 0.299 to 0.296 dB, while
the phase error fell at every corner but slow_hot and cross_hot. The compression at +5 dBm
is at most 0.405 dB (p1db, slow_hot), and the reference loss of one dsa_shunt2 is at most
0.088 dB at the leaf's three corners (leaf_shunt2), both from the same commit.

## 12. The drawn spirals moved every cell off its match
The lumped dsa_ind took 5 aF/um^2 of turn area to the substrate. Counted as Magic counts
a drawn turn with its leads and landings, that is 1.6 to 4.6 times too little, and with
such capacitance taken straight to ground the landed cells gave an RMS amplitude error of
0.525, 0.618 and 0.626 dB at tt, slow_hot and slow_cold and a return loss of 10.3 dB
(model bench on the landed cells, with a first estimate of the drawn spirals made
outside the repository before the method was written). The spirals' own method
(python3 -m skydsa.spiral) then showed two further differences. Below about 3 GHz the silicon under a spiral conducts, above it acts as a
dielectric in series with the oxide, so at 14 GHz a spiral end loads its node with
about a third of its oxide capacitance. And the turns lose more than the estimate's Q of
15 to 47: at 14 GHz the port spiral has a Q of 13 and the arm spiral 19, the small
lines 4.7 and 6.1. With the method's netlists of the first drawn shapes (port spiral d
85 um, arm spiral d 145 um) and the cells as landed, the cascade model gave an RMS
amplitude error of 0.163 to 0.346 dB, the return loss fell to 11.8 dB at slow_cold and the
smallest step to 0.231 dB at fast_cold, and the noise figure rose to 6.01 dB at
cross_hot.

The cells were retuned by a search over the spiral diameters, the MIM trims of the
16 dB cell, the phase trims of the 4 and 8 dB cells, R_s of the large cells and R_sh and
C_B of the shunt leaves, on the cascade model at the five corners, against the worst RMS
amplitude error with bounds on return loss, the smallest step and the phase error. The
spiral figures came from the method on a grid of drawn shapes. Three attempts were
recorded.

| attempt | spirals | search corners | worst RMS amplitude error (dB) | crossing phase (deg) |
|---|---|---|---|---|
| 1 | a port spiral for each large cell | five | 0.254 (cascade model, not committed) | not run |
| 2 | one port spiral in all six places | five | 0.260, 0.306 with mismatch (sp64, commit f5ddf33) | 3.38 at fast_cold_wcs (commit 39d7e97) |
| 3 | as 2 | five and the three crossings | 0.295, 0.342 with mismatch (sp64, commit 643e8cd) | 2.69 at fast_cold_wcs |

Attempt 2 was kept over attempt 1, since one port spiral serves all three large cells
within 0.002 dB on the cascade model. It raised C_B of the 2 dB cell from 34 to 42 fF, which brought back the
phase lag of entry 11 at the fast, wcs crossing. Attempt 3 held the phase error under
2.7 deg at every crossing and gave C_B 38.5 fF. The design is that of attempt 3. Its
worst RMS amplitude error is below the landed 0.365 dB, because the spirals load their
nodes less than the estimate did.

## 13. A closed tie ring was a shorted turn
The first spiral leaves had a closed p+ tie ring around the marker. The method solves a
closed ring as a loop coupled to the turn, and the ring's eddy current raised the 14 GHz
resistance of an arm spiral (w 10 um, d 145 um) from 1.44 to 1.74 ohm, Q from 20.2 to
16.7 (python3 -m skydsa.spiral on the drawn leaf with its ring open and closed). The tie ring of every spiral leaf is now cut open by 4 um at the middle of its
north side.

## 14. The ring's cut was drawn off the grid
The first cut put the ring's two ends at half the ring's width, off the 5 nm grid, and
left Activ flush with pSD at the cut. KLayout's DRC failed all four spiral leaves on the
grid rules, on pSD.c1 and on Cnt.b. The cut is now snapped to the grid, and Activ and
Metal1 stop 0.03 um inside pSD at both ends.

## 15. The control block's operating point diverged from a zero start
With the routed dsa_ctrl (60 cells, about 560 transistors) in the top cell, Newton's
method failed on every operating point and ngspice fell back to dynamic gmin stepping,
about 350 iterations and 1.2 s an operating point. One sp64 run at tt took 155 s
against 18 s before. The figures of entries 15 to 17 are from signoff sim at tt on the
working tree that became commit ec9276f. A chain of five
sg13g2_inv_1 alone fails the same way from the zero start and converges from a nodeset
of its own solution, so the kit's PSP models under OSDI, which limit no Newton step,
diverge on CMOS gates rather than on anything in the block. Source stepping converges in
about 110 iterations but ignores nodesets, and at fast_cold one mismatch sample of the
model bench came up with the mode latch in serial mode and 2.0 dB of model disagreement.
The benches that carry the block at transistor level now step the supplies
(noopiter gminsteps=0) and feed RSTB from the supply raised to the 20th power, so the
block is held in reset while the supplies rise and released near the top, as at
power-up. The netlist keeps the nodesets of its storage cells for gmin stepping.

## 16. The transistor-level logic made every run of sp64 and the tone transients slow
Even with the operating point of entry 15, one sp64 run at tt took 54 s, and the 105 runs
of the mismatch row alone would have taken about 1.6 h of CPU time. settle, func and p1db
took 447, 480 and 376 s at tt against 94, 119 and 84 s, because a 14 GHz tone holds the
step at 2 ps and every step evaluates the block's 560 transistors. sp64 now takes one
operating point for both ports of a code (ngspice's sp analysis, the same figures to the
last printed digit), and sp64 and p1db drive the bit lines of skydsa_rf as the block's
output buffers do, from the rail through 2 kohm. settle and func run the routed gate
netlist in Icarus under ngspice (d_cosim). iq, nf, the model bench and the serial bench
keep the block at transistor level. The bridges are set on the slow side (0.5 ns from pin
to bit, 0.2 ns ramps behind 2 kohm), so settle reads 8.0 ns at tt, against 6.9 ns with
the block at transistor level and 6.4 ns with the pins wired to the drivers.

## 17. Four traps of the Icarus co-simulation
- Compiled with -g2012, the gate netlist got a $unit scope ahead of its top module, which
  the co-simulation took as the top and found no ports. The netlist is plain Verilog and
  is compiled without it.
- The bits stay at 0 from the operating point until the first input edge reaches Icarus,
  and every latch starts unknown. The wrapper asserts RSTB for zero time at power-up, and
  settle now sets code 31 at 0.1 ns and moves its edge from 5 to 20 ns, so that code 31
  has settled first.
- XSPICE cut trtol to 1 and doubled the steps of func (261 s against 119 s). The option
  xtrtol=7 restores them, and the 2 ps cap of the benches still places the bridge edges.
- One Icarus runs in each ngspice process, for one analysis, so p1db's four copies and
  sp64's 64 analyses cannot use it.

## 18. Synthesis through read_slang lost the latches' reset
Synthesised through read_slang, each always_latch with an asynchronous reset became a
plain latch whose enable was LE or RSTB low and whose data was a mux of the reset code
and the word. Releasing RSTB with LE low then closes the latch while its data changes,
which could latch the word in place of code 63. The stock flow reads the RTL with
read_verilog, which gives latches with a reset pin (sg13g2_dlhrq_1 for the code,
sg13g2_dllrq_1 for the mode), and the routed netlist holds only those.

## 19. The spirals' substrate branch was two to five times too weak
The spiral method took the silicon under a turn as two thin concentric rings, the turn
and its tie, on a half-space, and the oxide as Sakurai and Tamaru's line over a plane.
The thin rings leave out the field's spread beyond the metal, so the silicon branch
(csa, rsa) was two to five times too weak, and at 14 GHz each spiral's shunt
capacitance was 43 to 46 % below a solve of its drawn footprint with the back side
grounded, and its conductance up to 5.8 times too high on the small line spirals. The
method now solves the field of the footprint over the kit's stack (skydsa/field.py):
the octagon as an axisymmetric ring inside a ring tie, the leads and landings as the
drawn pair of strips, the silicon 280 um thick at 50 ohm cm, the passivation and air
above the metal, and both back sides. Its known answers are Hammerstad and Jensen's
microstrip, Kirchhoff's disc and the closed form of oxide over a lossy layer
(tests/test_field.py). Each end keeps its oxide capacitance, from the field with the
silicon conducting, and takes a silicon branch that gives the solved admittance at
14 GHz, within 0.1 % over the band. The shunt capacitance at 14 GHz rose by 76 to 84 %.

With the corrected spirals and the cells as they were, the return loss fell from 12.6 to
11.6 dB (code 3, output, 18 GHz, slow_cold) and the worst RMS amplitude error moved
from 0.295 dB at fast_cold to 0.344 dB at slow_hot. The rows still held. Four attempts
were recorded, each by sp64 and nf at the five corners without mismatch, on the circuit
of commit a4d5ed2 with the port spiral, the 16 dB cell and the 2 dB branch as each row
gives them. The first two rows were run on a
first fit of the end networks, which held the silicon branch to the relaxation time of
the silicon. It gave the same admittance at 14 GHz and was within 2 % of the field over
the band.

| attempt | change | return loss (dB) | worst RMS amplitude error (dB) | RMS phase error (deg) |
|---|---|---|---|---|
| none | corrected spirals | 11.57 | 0.344 | 2.33 |
| 1 | the 16 dB cell's line MIMs less the spirals' added 14 GHz capacitance | 10.77 | 0.329 | 1.96 |
| 2 | port spiral d 82 to 93 um (186 to 216 pH) | 14.39 | 0.354 | 2.18 |
| 3 | as 2, and R_s of the 16 dB cell 3 % lower | 14.39 | 0.398 | 2.13 |
| 4 | as 2, and R_sh of the 2 dB branch 185 to 174 ohm | 14.19 | 0.323 | 2.26 |

Attempt 1 took back the MIMs that the larger spiral capacitance replaces node for node,
which moved the 16 dB cell's delay and with it the phase at which the neighbouring
cells' reflections meet, so the return loss fell. The ports of the matched cells carry
no trim. Their spirals now see about 4 fF more at each end, and a lumped line needs L =
Z0^2 C to stay at 50 ohm, so the port spiral was enlarged instead. Its inductance was
swept on copies of its netlist, and the return loss peaked at 14.3 dB between 16 and
20 % more. The 16 dB step's positive bias offsets the shunt cells' shortfall in the
states that hold both, so lowering it (attempt 3) raised the error at slow_hot. Raising
the 2 dB step instead brought the worst error back to 0.323 dB. The design is that of
attempt 4.

## 20. A swap of two bits' enables passed every row
On a copy with the enables of the 0.5 and 1 dB cells swapped in the top cell, sp64
counted 16 non-monotone code pairs at tt (smallest step -0.68 dB, codes 4k+1 to 4k+2),
while every row passed. The model cascaded its cells in the order of a second,
hand-typed list of cells and bits, so it modelled the intended wiring, and the
reference loss that it is held to cannot see the bit mapping. The model now reads the
cascade and each cell's bit from spice/skydsa.sp (skydsa/wiring.py), sp64's own
non-monotone count is a row held at zero at every corner, the model's 64 states are
held against the transistor circuit's, and the swap is a planted fault
(tests/faults/att05_att1_enables_swapped.patch).

## 21. Stacked switch strips loaded the pi cells' series arm
The pi leaves were first extracted with wire resistance, which put about 2 ohm of strip
and contact resistance in series with the 5 ohm bypass switch and lifted the 4 dB leaf's
reference loss from 0.83 to 1.00 dB at slow_hot. Stacking every bypass and series strip
on Metal1 to Metal3 along its whole length, with Metal4 and Metal5 plates over the
switch, brought the loss to 0.898 dB, but the extracted capacitance between L and R rose
from 17 to 59 fF. In the attenuated state that capacitance lies across the series arm,
and the cells' attenuated phase rose to 3 to 6 deg (4 dB) and 11 to 18 deg (8 dB) on the
cell benches. The strips are now stacked only over the half nearest their own bus, with
no plate over the other net, which holds L to R at 19 fF. The 4 dB leaf then read 0.911
dB against its 0.9 dB share, so its bypass switch was widened from 125.7 to 140 um (0.865
dB), at some cost in return loss.

## 22. The drawn 8 dB cell led by up to 10 deg
With the strips fixed, the extracted 8 dB cell still led by 5 to 10 deg in its attenuated
state, where its schematic had led by under 1 deg. Its 60 ohm series arm carries 19 fF of
wiring and the bypass's off capacitance across it, and the extracted resistance raised
the arm's impedance further. Three changes were tried on copies of the extracted netlists
at tt. Larger MIMs in the shunt legs (22 fF each) brought the lead to 3 to 6 deg and cost
1.5 dB of return loss in the attenuated state. A narrower bypass switch moved the lead by
under 1 deg and cost 0.1 to 0.2 dB of reference loss. Scaling the series spiral's
inductance showed that about 200 pH in the arm cancels the lead. The 25 pH line spiral
was therefore replaced by a drawn 205 pH trim spiral (dsa_ind_trim, w 2 um, d 70 um),
whose leads pass between the two port spirals' rings to reach the leaf. Its substrate
branch costs 0.14 dB of the cell's reference loss, and the cell's lead is now -1 to +2
deg.

## 23. The arm spirals could not keep the PCell's leads
With the SPDT leaf compact, the port spiral beside it overlapped the arm spirals above
and below it by about 2,400 and 1,750 um^2. The arm spirals' leads therefore run 69 um
further down to the SPDT, and each arm's LB lead turns along the line to the middle leaf
of its arm, so that every wire between the 16 dB cell's leaves is part of a spiral and is
solved by the spiral method. The longer leads raised the arm's inductance from 299 to 382
pH and lowered its Q from 19 to 14.6. The diameter was cut from 133 to 107 um to bring the
inductance back to 300 pH, and the through and pi arms' MIMs were re-centred on the added
capacitance.

## 24. The spirals' coupling could not stay in the 16 dB cell's netlist
The filament sum of the drawn 16 dB cell gives k up to 0.024 between the through arm's
and the pi arm's spirals on one side. ngspice's K element only couples inductors of its
own subcircuit, and each spiral's inductors sit two levels below the cell. An equivalent
of sensed currents, reference inductors and series sources reproduces a K element exactly
in AC (tests/test_coupling.py), and with it in the netlist the 16 dB step fell by 0.07 to
0.31 dB. In the transient benches (settle, func, p1db) the same sources stalled ngspice's
time step at about 10 ps, so the coupling is left out of the netlist and stands in
signoff/pending with its recorded effect. The cell was re-centred without it.

## 25. Magic's resistance network stalled the operating point at slow_cold
With the large cells' leaves extracted with wire resistance, nf and the model bench found
no operating point at slow_cold, where the same circuit extracted with capacitance only
found one. Magic's network holds a few nodes behind 1e9 to 1e13 ohm. The benches that find their operating point by
stepping the supplies now give every node 1e12 ohm to ground (rshunt), 1 pS beside a
port's 20 mS, which found nf's operating point at slow_cold again.

## 26. The 8 dB cell's planted fault was no longer caught
The planted fault that types R_s of the 8 dB cell ten times too narrow patches the
netlist of the leaf dsa_pi8. Once that leaf was drawn, every bench simulated it from its
layout, which the copy did not redraw, so the model's monotonic row saw the design
unchanged and the fault passed (CI run of 617ce65). The fault's entry now rebuilds the
layout on the copy (`build = "make gds"`), because tools/layout.py reads every size from
the leaves' netlists.

## 27. Slow transistors at 1.32 V missed the RMS amplitude error
The corner table pairs slow transistors with 1.08 V only. With the supply of slow_cold's
pairing moved to 1.32 V, sp64 gave an RMS amplitude error of 0.548 dB at 18 GHz, 0.505 dB
at 1.2 V, and 0.489 dB with slow_hot's pairing at 1.32 V (extracted leaves, commit
37bb290). The excess was a bias common to every state: at 18 GHz and slow_cold the mean
error of the 63 states fell from -0.359 dB at 1.08 V to -0.485 dB at 1.32 V, while their
spread about the mean stayed near 0.26 dB. The 16 dB step carried most of it, since that
bit is in 32 of the states. On its own bench (cell_att16) the step fell by 0.20 dB at
18 GHz and 0.05 dB at 10 GHz from 1.08 to 1.32 V at slow_cold.

The cause was the ground of the idle arm. The end of the through arm was grounded through
a 10 um switch (63 ohm) in the attenuated state and the pi arm's end through 20 um
(31 ohm) in the reference state. The idle arm's off series switch puts its Coff in series
with that resistance across the common node, a shunt conductance near R (omega Coff)^2
that grows with frequency and follows Ron, and so the gate drive. The attenuated state's
loss fell as the drive rose, and the reference state's rise only offset part of it.

Three attempts were recorded, on the cell bench and on sp64 at the five corners with the
supply at 1.08, 1.2 and 1.32 V (15 runs).

| attempt | change | result |
|---|---|---|
| 1 | the bit steps re-centred alone, worked as per-bit shifts of the 15 runs of commit 37bb290 | worst RMS error 0.468 dB at best with every step above 0.28 dB, 0.459 dB above 0.25 dB, so not built |
| 2 | through arm's grounding switch 20 um | supply sensitivity of the 16 dB step at 18 GHz 0.12 dB (cell_att16, slow_cold), attenuated phase 3.5 deg further ahead |
| 3 | both grounding switches 40 um (16 ohm), then the steps re-centred | supply sensitivity 0.04 to 0.07 dB at 18 GHz over the five corners (cell_att16) |

Attempt 3 is the design. The wider switches added their off capacitance to the arms' ends
and put the attenuated state 5 to 7 deg ahead of the reference state. The pad capacitors
went from 34 to 42 fF and the MIM across the pad's series resistor from 14 to 8 fF, which
bring the lead to 1.1 to 3.4 deg. Their gate feeds were first kept at 120 and 59 kohm,
and the settling after the 31 to 32 edge rose from 12.5 to 17.9 ns at slow_cold. The
feeds are now widened to 30 kohm, so that every feed keeps the same R_G times W, and the
settling is 12.4 ns. The wider feeds draw 0.37 mA from EN at an edge, against 0.31 mA,
and the driver's skew on the extracted cell rose from 42.9 to 51.4 ps at slow_hot and to
55.6 ps at the slow_cold_bcs crossing (cell_drv). Feeds of twice the common R_G times W
held it at 45.4 ps, but deepened the output's dip after the 31 to 32 edge from 13 to
20 dB, so the driver's devices were doubled instead (8 and 16 um), which gives 41.8 and
46.5 ps. The steps were then re-centred from the same 15 runs: the pad's
series resistor from 107 to 112 ohm (+0.30 dB on the 16 dB bit), R_s of the 8 dB cell
from 35 to 37 ohm (+0.14 dB) and R_sh of the 2 dB branch from 168 to 153 ohm (+0.19 dB),
with its C_B from 38.5 to 45 fF, which tilts the 2 dB step up across the band and adds
lag against the cascade's lead. On commit 2defbf6 the worst RMS amplitude error over the 15
runs is 0.373 dB (slow_hot, 1.08 V), 0.348 dB at slow_cold and 0.372 dB at slow_hot with
1.32 V, and 0.399 dB in the worst of 20 mismatch samples at those two corners. From
1.08 to 1.32 V the mean error at 18 GHz and slow_cold now moves from -0.219 to -0.263 dB.
What remains of the mean's spread over the corners comes from the resistor corner, from
-0.26 dB (slow_cold, 1.32 V) to +0.28 dB (fast_cold, 10 GHz).

## 28. The CI run outgrew its two hours
CI on commit 2defbf6 was stopped at its two-hour limit while the planted faults ran. In
`make signoff` on the same commit and 8 cores, the spec check alone took 6030 s. Its runs
added up to 29560 s: settle, func and p1db 1250 to 1600 s a run at each of the five
corners, sp64 30 s a run over 147 runs, and the serial bench's one run 2817 s. The
sign-off tool starts its runs in the order of the rows, and the 42 sp64 runs of the rows
with slow transistors at 1.32 V (entry 27) stood ahead of the serial rows, so the serial
run started 53 minutes in and ended the check 47 minutes later, with seven cores idle.

ngspice's rusage over the first 3 ns of settle at tt gave 63 s of analysis: 36.5 s of
device loads, 19.8 s factoring the matrix and 4.1 s solving it. The resistor networks of
the large cells' extracted leaves (2900 resistors) make the matrix large. With KLU in place
of Sparse 1.3 the same 6654 iterations took 6.5 s to factor and 0.9 s to solve. Run whole
at tt with KLU, settle took 18 minutes against 27, func 16 minutes, p1db 10 minutes and
the serial bench 40 minutes (signoff sim, two to seven runs at once). The figures agree
with Sparse's to the third digit: settling 8.07143 ns in both, the 31 to 32 step 0.6488 dB
in both, the held-state error 0.18617 against 0.18622 dB and the serial bench's state
error 0.1469 against 0.1470 dB. The change of the tone during the shift read 0.0008
against 0.0014 dB, both far under its 0.1 dB. Compression at +5 dBm, the difference of two gains, read
0.130 against 0.126 dB. Merging each of the driver's inverters into one device, tried on
a copy of the extracted netlist, cut the device loads of the same 3 ns only from 36.5 to
30.8 s, so the driver was not redrawn for it.

The transient benches (settle, func, p1db, its sweep and serial) now use KLU. nf keeps
Sparse, because ngspice's .noise does not run with KLU, and so does sp64, whose run at tt
took 30 s with either. The control block's rows now stand ahead of the project's other
rows in signoff/skydsa.toml, so that the serial run starts once the specification's own
runs have all started.

## 29. The arm spirals' leads stood 2.1 um apart for 71 um outside the marker
The arm spiral's two 10 um leads leave its turn 2.1 um apart, as the kit's inductor2 draws
them, and were run 69 um further down past the port spirals beside the SPDTs, so that
they stood side by side for 71 um below the IND marker. The kit's TM2.bR asks 5 um beside
a TopMetal2 line over 5 um wide where the parallel run outside IND passes 50 um. The
kit's KLayout deck, run by tools/cell_drc.sh and by the leaf's sign-off, gave no item on
the leaf or on dsa_att16: the rule is a separation between TopMetal2 and its wide part,
which does not compare two edges of one merged polygon, and the leads are one polygon with
the turn. A KLayout space check of the wide part alone, run outside the project's
scripts, finds the pair once in the leaf and four times in dsa_att16, and nothing in the
other drawn cells; the same check of Metal1 to Metal5 against their wide-line rules finds
nothing.

Fix: tools/layout.py steps LB 2.9 um outward at 45 degrees just below the marker whenever
a lead pair over 5 um wide runs more than 50 um outside it, which only the arm spiral
does. The leads now run 5.1 um at 2.1 um and the rest at 5 um. The wider pair raised the
arm's inductance at 14 GHz from 299.7 to 305.6 pH, so its diameter went from 107 to
105 um, which gives 299.9 pH (python3 -m skydsa.spiral on the drawn leaf, extracted
layout, on the working tree that became commit 06bfb0a). The spiral method had solved a landing bar either beside the
other lead at the kit's space or alone, and would have taken the stepped lead as alone,
with 1.7 fF more shunt capacitance at 14 GHz; it now solves each stretch at the space that
it stands from the other lead, which leaves the other spirals' netlists unchanged.
tests/test_spiral_leaves.py holds a long wide pair to the rule.
