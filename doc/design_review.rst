.. ----------------------------------------------------------------------------
.. design_review.rst  findings of the plan review and their status
.. ----------------------------------------------------------------------------

SKYDSA design review
====================

1. Scope
--------

The plan was reviewed before any circuit was drawn, by hand calculation on concrete
cases, with no simulation. A second reading of the plan added the case R2-1. Each
finding is listed with its failing case, its severity, the fix taken and the bench or
test that now covers it. The status column is the result of the CI run named in the
README (schematic netlists, five corners, signoff run of .ci/run on commit 487a89e).
The crossing figures come from ``make crossings`` on the same circuit.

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
     - rows met. The 0.1 dB per-bit budget is not held by the shunt cells (2 dB bit -0.54 dB at slow_hot), which is recorded in Design failures, entries 2 and 3
   * - DR-2
     - ngspice takes a resistor's noise at the circuit temperature, so a 50 ohm source
       at 105 C makes a true 7.5 dB noise figure read 6.58 dB.
     - serious
     - Noiseless ports (noisy=0) and the source referred to 290 K in the reduction.
     - test ``test_nf_bench_reads_a_hot_pad_against_290_kelvin`` (3 dB pad at 105 C
       reads 3.61 dB), nf at slow_hot
     - met. The pad test reads 3.61 dB, and nf reads 4.76 dB at slow_hot
   * - DR-3
     - With slow transistors against low-resistance passives at 105 C, the shunt cells
       deepen while the pi cells shrink, and the 15 to 16 step goes negative.
     - serious
     - Corner cross_hot added to the limits. The opposite crossing is run once outside
       CI.
     - monotonic and rms_amp_err rows at cross_hot, tools/crossings.toml
     - met. At cross_hot no step is lost and the RMS amplitude error is 0.327 dB. The three crossings outside CI keep every step above 0.18 dB
   * - DR-4
     - Code 7 puts three shunt cells in the line. Their reflections add, and the
       spacing that helps return loss hurts the monotonic steps.
     - serious
     - Return loss budgeted with phases at fast_cold. Large cells better than 26 dB in
       reference. The 2 dB cell is split into two half branches joined by an inductor.
     - sp64 prints rl_code4_db, rl_code7_db and rl_code39_db at every corner
     - met. At fast_cold codes 4, 7 and 39 read 13.5, 17.0 and 16.1 dB, and the worst state 13.5 dB
   * - DR-5
     - Inductors, wire loads and DC returns placed at the top level would be missing
       from the model's cascade of cells.
     - serious
     - Every RF element lives inside a cell. The top level holds cells and drivers only.
     - model_agreement row
     - met. The model is within 0.022 dB of the transistors
   * - DR-6
     - Six equal per-cell errors give 3.27 times that error as RMS over 63 states, so
       a root-sum-square budget was too optimistic.
     - serious
     - Signed per-bit budget, combined state by state.
     - rms_amp_err row at every corner
     - met. Worst RMS amplitude error 0.393 dB (slow_hot)
   * - DR-7
     - A phase budget of 2 degrees per cell sums to 6.5 degrees.
     - serious
     - 1.5 degrees per cell, 0.9 degrees for the stretch row.
     - rms_phase_err rows, dphi figures of each cell bench
     - met. Worst RMS phase error 2.37 deg (cross_hot), so the stretch row holds too. The 16 dB cell alone reaches 0.91 deg at 18 GHz, slow_hot
   * - DR-8
     - rhigh at slow_cold is 1.455 times typical, which slows the gate feeds.
     - serious
     - Gate feeds and DC returns sized for 1.455 times typical.
     - settle at slow_cold
     - met. 10.5 ns at slow_cold
   * - DR-9
     - Gate-feed loss and inductor Q were missing from the noise budget.
     - serious
     - Both added as budget lines. Inductors are modelled with their estimated loss.
     - nf at slow_hot
     - met. 4.76 dB at slow_hot
   * - R2-1
     - The monotonic row comes from the model. If the model's block simulations used
       schematic small cells while the cascade used extracted ones, layout parasitics
       of about 0.2 dB in the small steps would turn the 31 to 32 step negative and go
       unseen.
     - serious
     - The model bench takes every cell from the netlist of the same sign-off run, so a
       drawn cell is extracted in both. It stops with an error if a cell is missing.
     - test ``test_a_small_cell_missing_from_the_run_stops_the_bench``, model bench
     - fixed in the bench. No cell is drawn yet, so the extracted case has not run

3. Minor findings
-----------------

The code-7 arithmetic in the plan was misstated. With exact single steps the three
shunt cells give 57 ohm, 3.16 dB and a return loss of 10.3 dB. The plan was corrected.

Gate tunnelling of the on switches adds to the quiescent current. The iq bench measures
it, since it runs the whole circuit in a transient.

Three points raised in review were shown not to be faults: compression at +5 dBm, driver
skew at the 31 to 32 edge, and a DC path for every node.
