.. ----------------------------------------------------------------------------
.. design_review.rst  findings of the plan review and their status
.. ----------------------------------------------------------------------------

SKYDSA design review
====================

1. Scope
--------

The plan was reviewed before any circuit was drawn, by hand calculation on concrete
cases, with no simulation. A second reading of the plan added the case R2-1. The first
whole circuit was then reviewed on its netlists, benches and waveforms, with cases run
on copies, which gave R3-1 to R3-6 (Section 4). The design with its shunt leaves and
drivers drawn was reviewed in turn, which gave R4-1 to R4-11 (Section 7), and the design
with its spirals drawn and the plan of the phase-shifter pairing gave R5-1 to R5-6
(Section 8). Each finding is
listed with its failing case, its severity, the fix taken and the bench or test that now
covers it. The status columns are the result of the sign-off run named in SKYDSA datasheet,
Section 3: the three shunt leaves, the five leaves of the 4, 8 and 16 dB cells, the
drivers and the spirals extracted from their layout, the spirals by the project's own
method, and the wires between the cells as estimates, five corners. The crossing figures
come from ``make crossings`` on commit 06bfb0a, the same circuit.

2. Findings
-----------

The table below lists every finding.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 16 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR-1
     - Switch resistance moves 0.5 to 1.8 times over the corners. A pi cell whose
       reference path is a bypass switch alone drifts by up to 0.4 dB, all bits in one
       direction, and the 31 to 32 step turns negative at fast_cold.
     - serious
     - Matched EN switch in series with R_s in the 4 and 8 dB cells, so both states
       carry switch resistance. Signed per-bit budget of 0.1 dB.
     - sp64 bit errors at all corners, cell benches at slow_hot and fast_cold, model
       monotonic row
     - rows met. The 0.1 dB per-bit budget is not held: the steps are biased instead (Section 6), with bit errors from -0.39 dB (2 dB bit, slow_hot) to +0.40 dB (8 dB bit, cross_hot)
   * - DR-2
     - ngspice takes a resistor's noise at the circuit temperature, so a 50 ohm source
       at 105 C makes a true 7.5 dB noise figure read 6.58 dB.
     - serious
     - Noiseless ports (noisy=0) and the source referred to 290 K in the reduction.
     - test ``test_nf_bench_reads_a_hot_pad_against_290_kelvin`` (3 dB pad at 105 C
       reads 3.61 dB), nf at slow_hot
     - met. The pad test reads 3.61 dB, and nf reads 6.96 dB at slow_hot
   * - DR-3
     - With slow transistors against low-resistance passives at 105 C, the shunt cells
       deepen while the pi cells shrink, and the 15 to 16 step goes negative.
     - serious
     - Corner cross_hot added to the limits. The opposite crossing is run once outside
       CI.
     - monotonic and rms_amp_err rows at cross_hot, tools/crossings.toml
     - met. At cross_hot the smallest step is 0.305 dB and the RMS amplitude error 0.353 dB. The three crossings outside CI keep every step above 0.29 dB
   * - DR-4
     - Code 7 puts three shunt cells in the line. Their reflections add, and the
       spacing that helps return loss hurts the monotonic steps.
     - serious
     - Return loss budgeted with phases at fast_cold. Large cells better than 26 dB in
       reference. The 2 dB cell is split into two half branches joined by an inductor.
     - sp64 prints rl_code4_db, rl_code7_db and rl_code39_db at every corner
     - met. At fast_cold codes 4, 7 and 39 read 13.0, 13.3 and 15.3 dB, and the worst state 12.4 dB
   * - DR-5
     - Inductors, wire loads and DC returns placed at the top level would be missing
       from the model's cascade of cells.
     - serious
     - Every RF element lives inside a cell. The top level holds cells and drivers only.
     - model_agreement row
     - met. The model is within 0.018 dB of the transistors
   * - DR-6
     - Six equal per-cell errors give 3.27 times that error as RMS over 63 states, so
       a root-sum-square budget was too optimistic.
     - serious
     - Signed per-bit budget, combined state by state.
     - rms_amp_err row at every corner
     - met. Worst RMS amplitude error 0.371 dB (slow_hot)
   * - DR-7
     - A phase budget of 2 degrees per cell sums to 6.5 degrees.
     - serious
     - 1.5 degrees per cell, 0.9 degrees for the stretch row.
     - rms_phase_err rows, dphi figures of each cell bench
     - met. Worst RMS phase error 4.11 deg (cross_hot), so the 3 deg stretch row is missed there. The crossing fast_cold_wcs read 3.89 deg before the fix of Design failures, entry 11, and 3.38 deg after the first retune on the drawn spirals (entry 12). It reads 2.47 deg on commit 06bfb0a
   * - DR-8
     - rhigh at slow_cold is 1.455 times typical, which slows the gate feeds.
     - serious
     - Gate feeds and DC returns sized for 1.455 times typical.
     - settle at slow_cold
     - met. 12.1 ns at slow_cold
   * - DR-9
     - Gate-feed loss and inductor Q were missing from the noise budget.
     - serious
     - Both added as budget lines. The spirals carry the loss that their own method
       extracts from the drawn turns.
     - nf at slow_hot
     - met. 6.96 dB at slow_hot and 7.07 dB at cross_hot. The drawn spirals' Q of 13 to
       19 (large cells) and 5 to 6 (small cells) raised it by about 1.3 dB against the
       lumped estimate
   * - R2-1
     - The monotonic row comes from the model. If the model's block simulations used
       schematic small cells while the cascade used extracted ones, layout parasitics
       of about 0.2 dB in the small steps would turn the 31 to 32 step negative and go
       unseen.
     - serious
     - The model bench takes every cell from the netlist of the same sign-off run, so a
       drawn cell is extracted in both. It stops with an error if a cell is missing.
     - test ``test_a_small_cell_missing_from_the_run_stops_the_bench``, model bench
     - met. The model bench names the source of every leaf in its log at each corner, and the drawn leaves read "extracted by Magic" at all five
   * - C-1
     - Slow transistors at 1.32 V: RMS amplitude error 0.548 dB, the 16 dB step
       following the gate drive.
     - serious
     - Idle arms grounded hard, steps re-centred (Design failures, entry 27).
     - rows rms_amp_err_slow_vdd_high and its mismatch row
     - met, 0.371 dB

3. Minor findings
-----------------

The code-7 arithmetic in the plan was misstated. With exact single steps the three
shunt cells give 57 ohm, 3.16 dB and a return loss of 10.3 dB. The plan was corrected.

Gate tunnelling of the on switches adds to the quiescent current. The iq bench measures
it, since it runs the whole circuit in a transient.

Three points raised in review were shown not to be faults: compression at +5 dBm, driver
skew at the 31 to 32 edge, and a DC path for every node.

4. Review of the first whole circuit
------------------------------------

The table below lists the findings of the review of the first whole circuit.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 16 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R3-1
     - R_sh of the three shunt cells was built from 0.5 um rppd segments, whose two
       heads (35 ohm um / w each, fixed by the kit's corners) were 35 % of each
       resistor. The corners then moved the steps half as much as silicon will. With
       the heads 20 % lower at fast_cold the model found 5 non-monotone code pairs.
     - serious
     - Every rppd, in the large cells too, is 1.6 um long, so its heads are 14.4 to
       14.5 % of its value. The steps were biased again on the full sheet spread
       (Section 6).
     - ``tests/test_heads.py`` reads every rppd in spice/ and fails on heads over
       15 %, on a garbled line and on a missing netlist. Every row at five corners
     - met. All 12 rppd hold 14.4 to 14.5 %, and every row is met
   * - R3-2
     - The mismatch row ran at tt only, while slow_hot reached 0.448 dB in 20 samples.
     - serious
     - The locked row runs its 20 samples at every corner.
     - rms_amp_err_mismatch
     - met. Worst 0.390 dB (cross_hot)
   * - R3-3
     - The smallest step of the model was 0.097 dB at fast_cold and 0.047 dB in the
       worst mismatch sample. The 2 dB bit spanned -0.54 to +0.28 dB in the cascade,
       mostly a tilt over the band from the 16 dB cell's 14 dB reference match.
     - serious
     - The 16 dB cell was rebuilt as two-section lines, matched to 20 dB or better and
       tuned for its delay (Design failures, entry 7), and the 4 and 8 dB cells were
       rematched over the corners. The steps were biased so that the smallest step is at
       least 0.2 dB at every corner with the leaves extracted.
     - monotonic row, model_min_step_db at every corner, ``make model_mismatch``
     - met. Smallest step 0.280 dB (slow_hot) to 0.310 dB (tt). 20 samples at
       slow_hot kept 0.290 dB (make model_mismatch on commit ce3808d)
   * - R3-4
     - A drawn small cell with its 30 to 44 pH spiral inside would extract the spiral as
       a wire joining A to B and fail LVS.
     - serious
     - The drawn leaves are the shunt branches dsa_shunt05, dsa_shunt1 and dsa_shunt2,
       the driver dsa_drv and the spirals, each spiral a leaf of its own on its own
       extracted netlist. Every cell is a level above its leaves, not listed as a cell.
     - DRC and LVS of each leaf (signoff/dsa_shunt05.toml, dsa_shunt1.toml,
       dsa_shunt2.toml, dsa_drv.toml and the four dsa_ind configurations), the model
       bench's log, the layout fault
     - met. Zero DRC errors and an LVS match on all eight leaves. The layout fault
       (Via2 left out of the switch drain) fails LVS of dsa_shunt2
   * - R3-5
     - With the switch at 14 % of each branch and the heads at 15 %, a design centred
       at tt lost the 31 to 32, 15 to 16 and 7 to 8 steps at fast_cold.
     - serious
     - The switch share is 7 to 13 % (Ron 35, 42 and 22 ohm against 437, 384 and
       153 ohm). C_B is larger than the phase needs, so that each branch moves less
       with the passive corner and its step rises with frequency. The biases were
       chosen from the signed bit errors at fast_cold and slow_hot (Section 6). The
       2 dB cell's C_B, first held to 38.5 fF by the phase at the fast, wcs crossing,
       is now 45 fF (Design failures, entries 11, 12 and 27).
     - model_min_step_db at every corner, monotonic and amplitude rows
     - met. See Section 6
   * - R3-6
     - With only the shunt branches drawn, figures could be read as fully extracted.
     - minor
     - Every figure taken with the drawn leaves is labelled extracted, and the datasheet
       and README say that the spirals are extracted by the project's own method and that
       the wires between the cells are estimates, which stay on the pending list until the
       core is assembled.
     - the source column of the datasheet's tables, which tools/results_table.py fills
       only when every leaf of a bench's run was extracted; signoff/pending
     - met

5. Minor findings of the second review
--------------------------------------

The driver was sized against a 1 kohm resistive load that does not exist, because a
gate feed draws no DC current. It is now sized from the current that the gate feeds of
the 16 dB cell draw at an edge (0.37 mA on EN), with 8 um NMOS and 16 um PMOS devices.
Its cell bench loads it with the 16 dB cell itself. The driver's own rest current is
3.1 nA at slow_hot, its edges stay under 0.12 ns and its skew under 40 ps (row
driver_skew of signoff/dsa_drv.toml).

The README states that SKYDSA contains no feedback amplifier and no self-biased
block, so no stability or start-up row applies.

The review found the compression bench's 6 ns long enough and the 4 to 7 dB dip after
the 31 to 32 edge expected, so neither is a fault. The dip is now printed by the settle
bench at every corner (SKYDSA datasheet, Section 3.1).

6. Signed bit errors and the step biases
----------------------------------------

Every resistor type of the kit moves the same way at a corner, so the shunt cells
deepen at fast_cold and become shallower at slow_hot, while the matched pi and
switched-path cells stay nearly still. The steps are therefore biased and not centred:
the small bits sit low and the 8 and 16 dB bits high, so that each carry keeps its
margin at fast_cold and the RMS error stays under 0.4 dB at slow_hot. The biases came
from a search over the shunt-leaf sizes, the spirals' diameters, the MIM trims and R_s of
the large cells, run on the cascade model at the five corners and the three crossings
with the leaves and spirals extracted, against the worst RMS error with bounds on the
smallest step, the return loss and the phase error (Design failures, entry 12). They were
then re-centred from sp64 at the five corners with the supply at 1.08, 1.2 and 1.32 V, so
that the mean error of the states stays near zero as the gate drive moves (Design
failures, entry 27). The table below gives each bit's signed worst error over the band
from sp64 in the sign-off run, and the
carry that the errors imply. The signed worst values of different bits can occur at
different frequencies, so the carry column is a bound, not the model's step.

.. list-table::
   :header-rows: 1

   * - bit or sum
     - fast_cold (dB)
     - slow_hot (dB)
   * - 0.5 dB
     - -0.155
     - -0.219
   * - 1 dB
     - -0.131
     - -0.318
   * - 2 dB
     - +0.133
     - -0.388
   * - 4 dB
     - +0.088
     - +0.127
   * - 8 dB
     - +0.290
     - +0.295
   * - 16 dB
     - +0.227
     - +0.264
   * - carry to 4 dB (0.5 dB, plus the 4 dB error, less the bits below)
     - +0.741
     - +1.551
   * - carry to 8 dB (0.5 dB, plus the 8 dB error, less the bits below)
     - +0.856
     - +1.592
   * - carry to 16 dB (0.5 dB, plus the 16 dB error, less the bits below)
     - +0.503
     - +1.266

7. Review of the drawn leaves
-----------------------------

The landed design with its shunt leaves and drivers drawn was reviewed on its netlists,
benches and waveforms, and the plan's sections on drawn spirals, drawn large cells and
serial control were read against the specification, with cases worked on copies. The
table below lists the findings. R4-7 concerns the drawn large cells, which later work
builds, and its status says so. R4-9 to R4-11 were closed with the serial control.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 16 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R4-1
     - skydsa/model.py took its command from model_states.py, which took the cascade
       from model.py and the file layout from model_bench.py, so the modules imported
       each other in a circle.
     - minor
     - The file names and the 14 GHz tone live in skydsa/names.py, the cascade order
       is read from spice/skydsa.sp by skydsa/wiring.py (R5-6), and the command's entry
       point is in skydsa/model.py, the module that ``python3 -m skydsa.model`` runs.
     - ``tests/test_imports.py`` walks the package's imports and fails on any module
       that reaches itself
     - met
   * - R4-2
     - The README opened with a description and a pointer to the datasheet, with no
       block diagram and no figure.
     - minor
     - The README opens with the block, its block diagram and a table of headline
       figures that tools/results_table.py generates from a run, each with its corner,
       source and run folder.
     - the README, read against its run; ``tests/test_results_table.py``
     - met
   * - R4-3
     - Input P1dB in code 0 fell from +8.7 to +7.7 dBm at slow_hot, with no traced
       cause, when the large cells were rematched.
     - minor
     - Traced, with no change to the circuit. The fall came with the two-section 16 dB
       cell (commit 2a0a162), not with the rematch: the same sweep gives +7.75 dBm on
       the commit before the rematch, and the two 16 dB cells swapped between the
       commits move the figure with them. The new cell raised the standing voltage at
       the 4 dB cell's input node by about 1 dB (+0.74 dB against a matched port at
       -20 dBm, -0.26 dB before), so the drain and source junctions of the 4 dB cell's
       on bypass and off series switch there are forward biased sooner (0.33 mA peak
       at +7 dBm). On a copy, the 4 dB cell's bodies held at -1 V recover the decibel,
       which the block cannot take, since it has no negative rail.
     - ``make p1db_sweep``. The probe decks of the trace were run on copies outside the
       repository and are not committed
     - met as a trace. With the drawn spirals the input P1dB in code 0 at slow_hot is
       +8.9 dBm (make p1db_sweep on commit ce3808d); the node's swing there was not
       measured again
   * - R4-4
     - tools/layout.py kept a second table of every device size, so a resized netlist
       failed LVS until the table followed.
     - minor
     - The layout script reads every device of a leaf, and the geometry of every
       spiral, from the leaf's netlist in spice/.
     - LVS of every drawn leaf; the retuned shunt leaves were redrawn from their
       netlists alone
     - met
   * - R4-5
     - The datasheet gave neither the worst state error nor the largest step.
     - minor
     - sp64 prints the worst state error against code times 0.5 dB, and the largest and
       smallest steps with their code pair and frequency, and the datasheet's table of
       characteristics gives them at every corner.
     - sp64 at every corner; ``tests/test_post.py``
     - met. Worst state error 0.935 dB (code 7, 18 GHz, slow_hot), largest step 1.66 dB
       (code 15 to 16, 18 GHz, slow_hot)
   * - R4-6
     - A drawn spiral's capacitance to the substrate, as Magic counts it, is 1.6 to 4.6
       times what the lumped estimate assumed. With it, the landed cells gave an RMS
       amplitude error of 0.51 to 0.63 dB and a return loss of 10.2 dB.
     - serious
     - The spirals are drawn (line, line2, port and arm leaves) and extracted by the
       project's own method, with the silicon under them, the cells' line capacitors
       count the spirals first, and the steps were re-biased on the drawn spirals at
       the five corners and the three crossings (Design failures, entries 12 to 14).
     - sp64, model and nf at every corner with the spirals extracted; one configuration
       of kind analog for each spiral leaf; ``make spiral_bounds``
     - met. Worst RMS amplitude error 0.371 dB (slow_hot), 0.390 dB with mismatch, return
       loss 12.2 dB, smallest step 0.280 dB, with the spirals' substrate of R5-1. With
       every spiral moved by the method's bounds, or the back side floating, the error
       stays within 0.351 dB and the step above 0.24 dB (make spiral_bounds on commit
       a4d5ed2)
   * - R4-7
     - The carry's dip after the 31 to 32 and 32 to 31 edges cannot be ordered by fixed
       gate feeds.
     - serious
     - Turn-on and turn-off of the 16 dB cell's groups are to be ordered separately
       when the large cells are drawn (SKYDSA architecture, Section 13).
     - the settle bench on both edges, with the drawn large cells
     - open, for the assembly of the core, now that the large cells are drawn. The
       excursion after the 31 to 32 edge is given in the datasheet, Section 3.1
   * - R4-8
     - The small cells' spirals of 33 to 52 pH at w 8 um cannot be drawn as one-turn
       octagons, whose smallest inner diameter is 43.7 um at that width.
     - minor
     - The tens of pH are octagons of w 2 and 3 um at the smallest diameter with 1 and
       1.75 um leads (Q 4.7 and 6.1 at 14 GHz), carried in the budget, and the layout
       script refuses an octagon under the PCell's smallest diameter.
     - DRC of every spiral leaf; ``tests/test_spiral_leaves.py``
     - met. Zero DRC errors on the four spiral leaves
   * - R4-9
     - The rules for RSTB, LE and PS contradicted each other in static parallel use.
     - serious
     - One applied-code register with the rules of SKYDSA architecture, Section 14: a
       mode latch open while LE is low, so that a PS change reaches the bits only
       through the next LE pulse, and the code latch open while LE is high, both reset
       by RSTB (rtl/dsa_ctrl.sv).
     - the control block's testbench (ctrl_testbench and ctrl_gate_testbench: static
       parallel use from reset with PS and LE high, both mode changes with and without
       a following LE), the reset test, and the func row, in parallel mode through the
       routed netlist
     - met. See SKYDSA datasheet, Section 7, for the run
   * - R4-10
     - The LE register was untimed, with SCLK the only clock.
     - serious
     - LE is a clock of its own in flow/dsa_ctrl/constraint.sdc, rising 10 ns after an
       SCLK edge, and the code latches may not borrow, so the word is timed to be
       settled when LE rises. The same-edge path from the mode latch, which opens when
       LE falls, to the code latches, which close on that edge, is a hold check there
       too, with 0.24 ns of slack at the fast corner (OpenSTA's report_checks from the
       mode latch, on the routed netlist that make ctrl writes on commit ec9276f).
     - the flow's setup and hold slack at the slow and fast corners with the 5 %
       derate (ctrl_setup_slow to ctrl_hold_fast)
     - met. See SKYDSA datasheet, Section 7, for the run
   * - R4-11
     - SO launched on the rising edge of SCLK leaves a daisy chain little hold margin.
     - suspicion
     - SO changes on the falling edge of SCLK.
     - the testbench's daisy-chain case of two blocks on one SCLK and LE, the planted
       fault tests/faults/ctrl_so_rising_edge.patch, which the testbench catches, and the
       SO output delay of the flow's constraints
     - met. See SKYDSA datasheet, Section 7, for the run

8. Review of the drawn spirals and the pairing plan
---------------------------------------------------

The design with its spirals drawn was reviewed against two independent quasi-static
solves of the drawn spirals and with the top cell's wiring changed on copies, and the
plan's section on the phase-shifter pairing was worked by ideal calculation. R5-1 and
R5-6 are fixed in this design. R5-2 to R5-5 concern the phase shifter and the pair, which
later work builds, and are listed as not built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 16 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R5-1
     - Each drawn spiral's shunt capacitance at 14 GHz was 23 to 47 % below solves of
       its drawn footprint, and its substrate conductance up to five times too high,
       because the thin concentric rings of the substrate model left out the field's
       spread beyond the metal. The stated 20 % bound on C did not hold.
     - serious
     - The method solves the field of the drawn footprint over the kit's stack
       (skydsa/field.py), the octagon as a ring inside a ring tie and the leads and
       landings as the drawn pair of strips, with the back side grounded and floating.
       The netlists take the grounded back side, the floating one is a bound run, and
       the C bound is restated as 15 % of the shunt admittance. The port spiral was
       enlarged and the 2 dB step re-biased on the corrected spirals (Design failures,
       entry 19).
     - the solver's known answers (``tests/test_field.py``); the spirals' own tests
       (``tests/test_spiral.py``); sp64, nf and the model at every corner;
       ``make spiral_bounds`` with both back sides
     - met. The field solver's known-answer tests pass. The shunt capacitance at 14 GHz
       rose by 76 to 84 %, and with the port spiral enlarged and the 2 dB step
       re-biased the return loss was 14.2 dB and the worst RMS amplitude error 0.323 dB,
       0.350 dB with mismatch, before the large cells were drawn. Every row of sp64 and the model holds with the back side
       floating and with every spiral moved by its bounds (make spiral_bounds on commit
       a4d5ed2)
   * - R5-2
     - One high-pass/low-pass section cannot make a flat 180 degree bit over 10 to
       18 GHz.
     - serious
     - Every bit's networks are to be chosen by an ideal calculation over the band
       before any transistor (SKYDSA architecture, Section 15.1).
     - the phase shifter's sizing script and ps64
     - not built
   * - R5-3
     - The phase budgets failed the RMS row with one shared sign and the step row with
       opposed signs.
     - serious
     - Budgets of 3.5, 2.0, 1.0, 0.7, 0.4 and 0.3 degrees (SKYDSA architecture,
       Section 15.2).
     - ps64's RMS phase and smallest-step rows
     - not built
   * - R5-4
     - The pair rows of 0.1 dB and 0.5 degrees against each block alone cannot be met.
     - serious
     - Each block holds its own limits in the cascade, with an interface budget on the
       product of reflections (SKYDSA architecture, Section 15.2).
     - the pair's rows from the two blocks' 64-state S-parameters
     - not built
   * - R5-5
     - The phase shifter's reset state contradicted the reused control block.
     - serious
     - dsa_ctrl takes its reset code as a parameter, 63 for the attenuator and 0 for
       the phase shifter.
     - the reset test of each instance
     - not built
   * - R5-6
     - With the enables of the 0.5 and 1 dB cells swapped in the top cell, sp64 counted
       16 non-monotone code pairs while every row passed, because the model cascaded a
       hand-typed list of cells and bits.
     - serious
     - The model reads the cascade order and each cell's bit from spice/skydsa.sp
       (skydsa/wiring.py), sp64's non-monotone count is held at zero at every corner
       (sp64_monotonic), and the model's 64 states are held against the transistor
       circuit's within 0.05 dB (model_states_agreement).
     - the planted fault tests/faults/att05_att1_enables_swapped.patch, caught by
       sp64_monotonic; ``tests/test_wiring.py``
     - met. sp64_monotonic catches the planted fault, sp64 counts no non-monotone pair at
       any corner, and the model's 64 states agree with the transistor circuit's within
       0.031 dB (cross_hot)
