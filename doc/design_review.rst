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
on copies, which gave R3-1 to R3-6 (Section 4). Each finding is listed with its failing
case, its severity, the fix taken and the bench or test that now covers it. The status
columns are the result of the CI run named in SKYDSA datasheet, Section 3: the three
shunt leaves and the drivers extracted from their layout, the spirals, the wires to them
and the 4, 8 and 16 dB cells as schematic estimates, five corners. The crossing figures
come from ``make crossings`` on the same commit.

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
     - rows met. The 0.1 dB per-bit budget is not held: the steps are biased instead (Section 6), with bit errors from -0.35 dB (2 dB bit, slow_hot) to +0.39 dB (16 dB bit, fast_cold)
   * - DR-2
     - ngspice takes a resistor's noise at the circuit temperature, so a 50 ohm source
       at 105 C makes a true 7.5 dB noise figure read 6.58 dB.
     - serious
     - Noiseless ports (noisy=0) and the source referred to 290 K in the reduction.
     - test ``test_nf_bench_reads_a_hot_pad_against_290_kelvin`` (3 dB pad at 105 C
       reads 3.61 dB), nf at slow_hot
     - met. The pad test reads 3.61 dB, and nf reads 4.57 dB at slow_hot
   * - DR-3
     - With slow transistors against low-resistance passives at 105 C, the shunt cells
       deepen while the pi cells shrink, and the 15 to 16 step goes negative.
     - serious
     - Corner cross_hot added to the limits. The opposite crossing is run once outside
       CI.
     - monotonic and rms_amp_err rows at cross_hot, tools/crossings.toml
     - met. At cross_hot the smallest step is 0.326 dB and the RMS amplitude error 0.252 dB. The three crossings outside CI keep every step above 0.30 dB
   * - DR-4
     - Code 7 puts three shunt cells in the line. Their reflections add, and the
       spacing that helps return loss hurts the monotonic steps.
     - serious
     - Return loss budgeted with phases at fast_cold. Large cells better than 26 dB in
       reference. The 2 dB cell is split into two half branches joined by an inductor.
     - sp64 prints rl_code4_db, rl_code7_db and rl_code39_db at every corner
     - met. At fast_cold codes 4, 7 and 39 read 14.2, 14.1 and 16.2 dB, and the worst state 13.2 dB
   * - DR-5
     - Inductors, wire loads and DC returns placed at the top level would be missing
       from the model's cascade of cells.
     - serious
     - Every RF element lives inside a cell. The top level holds cells and drivers only.
     - model_agreement row
     - met. The model is within 0.019 dB of the transistors
   * - DR-6
     - Six equal per-cell errors give 3.27 times that error as RMS over 63 states, so
       a root-sum-square budget was too optimistic.
     - serious
     - Signed per-bit budget, combined state by state.
     - rms_amp_err row at every corner
     - met. Worst RMS amplitude error 0.365 dB (slow_hot)
   * - DR-7
     - A phase budget of 2 degrees per cell sums to 6.5 degrees.
     - serious
     - 1.5 degrees per cell, 0.9 degrees for the stretch row.
     - rms_phase_err rows, dphi figures of each cell bench
     - met. Worst RMS phase error 2.09 deg (slow_hot), so the stretch row holds too. The crossing fast_cold_wcs read 3.89 deg, over the stretch bar, before the fix of Design failures, entry 11, and reads 2.73 deg after it (make crossings on commit 451efd5)
   * - DR-8
     - rhigh at slow_cold is 1.455 times typical, which slows the gate feeds.
     - serious
     - Gate feeds and DC returns sized for 1.455 times typical.
     - settle at slow_cold
     - met. 10.2 ns at slow_cold
   * - DR-9
     - Gate-feed loss and inductor Q were missing from the noise budget.
     - serious
     - Both added as budget lines. Inductors are modelled with their estimated loss.
     - nf at slow_hot
     - met. 4.57 dB at slow_hot and 4.67 dB at cross_hot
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
     - met. Worst 0.396 dB (slow_hot)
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
     - met. Smallest step 0.290 dB (slow_hot) to 0.326 dB (cross_hot). 20 samples at
       slow_hot keep 0.282 dB
   * - R3-4
     - A drawn small cell with its 30 to 44 pH spiral inside would extract the spiral as
       a wire joining A to B and fail LVS.
     - serious
     - The drawn leaves are the shunt branches dsa_shunt05, dsa_shunt1 and dsa_shunt2
       and the driver dsa_drv. The spirals stay the schematic leaf dsa_ind, and
       dsa_att05, dsa_att1 and dsa_att2 are levels above, not listed as cells.
     - DRC and LVS of each leaf (signoff/dsa_shunt05.toml, dsa_shunt1.toml,
       dsa_shunt2.toml, dsa_drv.toml), the model bench's log, the layout fault
     - met. Zero DRC errors and an LVS match on all four leaves. The layout fault
       (Via2 left out of the switch drain) fails LVS of dsa_shunt2
   * - R3-5
     - With the switch at 14 % of each branch and the heads at 15 %, a design centred
       at tt lost the 31 to 32, 15 to 16 and 7 to 8 steps at fast_cold.
     - serious
     - The switch share is 7 to 11 % (Ron 35, 42 and 22 ohm against 452, 414 and
       180 ohm). C_B is larger than the phase needs, so that each branch moves less
       with the passive corner and its step rises with frequency. The biases were
       chosen from the signed bit errors at fast_cold and slow_hot (Section 6). The
       2 dB cell's C_B was later cut from 36 to 34 fF for the phase at the fast, wcs
       crossing (Design failures, entry 11).
     - model_min_step_db at every corner, monotonic and amplitude rows
     - met. See Section 6
   * - R3-6
     - With only the shunt branches drawn, figures could be read as fully extracted.
     - minor
     - Every figure taken with the drawn leaves is labelled extracted with the spirals
       estimated, and the spirals stay on the pending list as not drawn.
     - the source column of the datasheet's tables, which tools/results_table.py fills
       only when every leaf of a bench's run was extracted; signoff/pending
     - met

5. Minor findings of the second review
--------------------------------------

The driver was sized against a 1 kohm resistive load that does not exist, because a
gate feed draws no DC current. It is now sized from the current that the gate feeds of
the 16 dB cell draw at an edge (0.31 mA on EN), with 4 um NMOS and 8 um PMOS devices.
Its cell bench loads it with the 16 dB cell itself. The driver's own rest current is
1.5 nA at slow_hot, its edges stay under 0.12 ns and its skew under 40 ps (row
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
the small bits sit low and the 4, 8 and 16 dB bits high, so that each carry keeps its
margin at fast_cold and the RMS error stays under 0.4 dB at slow_hot. The biases came
from a search over the shunt-leaf sizes, the small cells' spirals and R_s of the large
cells, run on the cascade model at all five corners with the leaves extracted, against
the smallest step and the worst RMS error. The table below gives each bit's signed worst
error over the band from sp64 in the CI run, and the carry that the errors imply. The
signed worst values of different bits can occur at different frequencies, so the carry
column is a bound, not the model's step.

.. list-table::
   :header-rows: 1

   * - bit or sum
     - fast_cold (dB)
     - slow_hot (dB)
   * - 0.5 dB
     - -0.113
     - -0.200
   * - 1 dB
     - +0.062
     - -0.200
   * - 2 dB
     - +0.128
     - -0.351
   * - 4 dB
     - +0.043
     - +0.051
   * - 8 dB
     - +0.107
     - +0.149
   * - 16 dB
     - +0.394
     - +0.299
   * - carry to 4 dB (0.5 dB, plus the 4 dB error, less the bits below)
     - +0.466
     - +1.302
   * - carry to 8 dB
     - +0.488
     - +1.348
   * - carry to 16 dB
     - +0.667
     - +1.349
