# SKYDSA

SKYDSA is a 6-bit digital step attenuator with a 0.5 dB step and a 31.5 dB range for the
10 to 18 GHz receive channel of an imaging-radar chip on IHP SG13G2. It sits behind the
channel's LNA, so its reference-state loss adds to the system noise figure, and it runs
from one 1.2 V supply with no current but the drivers' leakage at rest. The 0.5, 1 and 2 dB
bits are simplified T cells, whose shunt branch carries a bypass MIM capacitor C_B across
its resistor and whose through path has no switch. The 4 and 8 dB bits are switched pi
cells and the 16 dB bit is a switched-path cell. Each bit is driven from its 1.2 V pin by a
complementary inverter buffer through rhigh gate feeds. A control block in front of the
drivers takes the code from the six parallel pins or from a serial bus with a latch
strobe and a daisy-chain output, and holds 31.5 dB while RSTB is low at power-up.

```
 D0..D5, PS, SI, SCLK, LE, RSTB ──> dsa_ctrl ──B0..B5──> 6 x dsa_drv ──EN, ENB──> cells
                                        └──> SO

 RFIN ─> dsa_att4 ─> dsa_att1 ─> dsa_att16 ─> dsa_att2 ─> dsa_att8 ─> dsa_att05 ─> RFOUT
          4 dB pi     1 dB sT     16 dB SP     2 dB sT     8 dB pi     0.5 dB sT
```

The headline figures are given in the following table, each the worst over the five
corners, from the signoff run of commit 06bfb0a (`make signoff`, outside CI; the SKYDSA datasheet, Section 7, gives its status). The last column names the run's folder under
build/signoff/skydsa/spec. Extracted means that every drawn leaf was simulated from its
layout: the shunt leaves, the five leaves of the 4, 8 and 16 dB cells (with their wire
resistance), the drivers and the kit cells of the control block as Magic extracts them,
and the spirals from the project's own extracted netlists. The wires between the cells,
and between the spiral and the branches of the 0.5, 1 and 2 dB cells, are estimates, and
the mutual inductance of the 16 dB cell's spirals is left out (signoff/pending).

<!-- generated: headline -->
| figure | unit | worst | corner | source | run |
|---|---|---|---|---|---|
| reference insertion loss, worst over 10 to 18 GHz | dB | 6.32 | cross_hot | extracted | sp64/cross_hot |
| reference noise figure, worst over 10 to 18 GHz | dB | 7.07 | cross_hot | extracted | nf/cross_hot |
| return loss, both ports, all 64 states | dB | 12.2 | slow_cold | extracted | sp64/slow_cold |
| RMS amplitude error, 63 states | dB | 0.371 | slow_hot | extracted | sp64/slow_hot |
| RMS amplitude error, worst of 20 mismatch samples | dB | 0.39 | cross_hot | extracted | sp64/cross_hot_sample_7 |
| RMS phase error, 63 states | deg | 4.11 | cross_hot | extracted | sp64/cross_hot |
| smallest step between adjacent codes | dB | 0.28 | slow_hot | model, extracted | model/slow_hot |
| settling to 0.1 dB after the 31 to 32 edge | ns | 12.1 | slow_cold | extracted | settle/slow_cold |
| quiescent supply current | uA | 0.0427 | tt | extracted | iq/tt |
<!-- end -->

The SKYDSA datasheet, in doc/ with the other documents, gives the pins and the control truth table, the
characteristics at every corner, the cascade model beside the transistors, the recorded
runs outside CI, the typical curves, application notes and limitations.

## 1. Design

The RF path is a cascade of six two-state cells. Every inductor, DC return and wire load
belongs to a cell, so the top level holds only cells and drivers, and the model's cascade
is the whole RF path.

The cells are sized from tables that tools/sizing.py generates in ngspice (tables/): switch
Ron*W and Coff/W at every corner, gm/ID of the driver devices and the driver's delay
against load. The steps are biased rather than centred, because every resistor of the kit
moves the same way at a corner and the shunt cells move with it while the matched cells do
not. The biases and the signed bit errors behind them are given in SKYDSA design review,
Section 6.

The following table lists the blocks. The leaves marked drawn are laid out by
tools/layout.py, which reads every device size and spiral geometry from the leaf's netlist
in spice/. The values are those of the netlists, except the spirals' inductance and Q,
which are at tt and 14 GHz from the leaf_ind benches of the spirals' configurations, run on
the same commit, on the spirals' own extracted netlists.

| block | contents |
|---|---|
| dsa_shunt05 | drawn: 437 ohm rppd with 13 fF C_B across it, 18 um switch (Ron 35 ohm), 33 kohm R_G, 33 kohm line DC return |
| dsa_shunt1 | drawn: 384 ohm rppd, 17.5 fF C_B, 14.8 um switch (Ron 42 ohm), 33 kohm R_G |
| dsa_shunt2 | drawn: 153 ohm rppd, 45 fF C_B, 28 um switch (Ron 22 ohm), 33 kohm R_G |
| dsa_pi4 | drawn: 140 um bypass (Ron 4.5 ohm), 48.5 um series switch with 13.5 ohm R_s and 3.5 fF across, shunt legs of 160 and 203 ohm, 10 kohm line DC return |
| dsa_pi8 | drawn: 125 um bypass, 34 um series switch with 37 ohm R_s and 2 fF across, shunt legs of 120 and 126 ohm with 3.2 and 6.8 fF |
| dsa_spdt16 | drawn: two 110 um switches from C to the through and pi arms, drawn alike and mirrored about C, 2.2 and 2.0 fF trims, 40 um grounding switches on 30 kohm feeds |
| dsa_thru16 | drawn: 8.4 fF middle C, 70 um grounding switch, 20 kohm DC return |
| dsa_pad16 | drawn: 112 ohm series rppd with 8 fF across, 50 ohm rppd and 42 fF at each end |
| dsa_ind_line | drawn: one-turn inductor2, w 2 um, d 14.76 um, 1.75 um leads: 25 pH, Q 4.7 at 14 GHz |
| dsa_ind_line2 | drawn: one-turn inductor2, w 3 um, d 19.6 um, 1 um leads: 33 pH, Q 6.1 |
| dsa_ind_trim | drawn: one-turn inductor2, w 2 um, d 70 um, leads 70 um longer past the port spirals: 205 pH, Q 6.5 |
| dsa_ind_port | drawn: one-turn inductor2, w 6 um, d 93 um, the PCell's 30 um leads: 216 pH, Q 13.5 |
| dsa_ind_arm | drawn: one-turn inductor2, w 10 um, d 105 um, leads 69 um longer, LB stepping out to 5 um from LA below the marker and turning 78 um along the line: 300 pH, Q 15.5 |
| dsa_att05 | dsa_shunt05 on port A, dsa_ind_line as the line |
| dsa_att1 | two mirrored dsa_shunt1 joined by dsa_ind_line |
| dsa_att2 | two mirrored dsa_shunt2 joined by dsa_ind_line2 |
| dsa_att4 | dsa_pi4 between two dsa_ind_port, one above and one mirrored below, abutted (170 by 373 um) |
| dsa_att8 | dsa_pi8 between two dsa_ind_port, with dsa_ind_trim in its series branch on its east side (256 by 374 um) |
| dsa_att16 | a dsa_spdt16 on each side, the through arm (two dsa_ind_arm and dsa_thru16) above, the pi arm (two dsa_ind_arm and dsa_pad16) below, dsa_ind_port at both ports (563 by 563 um) |
| dsa_drv | drawn: two inverters, D to ENB to EN, nmos 8 um and pmos 16 um, sized for the 0.37 mA that the 16 dB cell's gate feeds draw at an edge |
| dsa_ctrl | rtl/dsa_ctrl.sv through the kit's stock OpenROAD flow: a 6-bit shift register on SCLK, SO on the falling edge, a mode latch open while LE is low and the applied-code latch open while LE is high, reset to code 63; spice/dsa_ctrl.sp is its routed gate netlist with the routed wire capacitance |

A spiral's figures come from python3 -m skydsa.spiral, which reads the drawn polygons
from the GDS. It takes the inductance from the partial self and mutual inductances of the
turn's bars, the resistance over frequency from a filament mesh of every bar with skin
and proximity effects, fitted by a two-branch R-L ladder (spice/inductor2.lib), and the
shunt admittance of turn, leads and landings from a quasi-static solve of their field over
the kit's stack (skydsa/field.py), with the silicon 280 um thick at 50 ohm cm. The octagon
is solved as a ring inside a ring tie, the leads and landings as the drawn pair of strips.
Each end gets its oxide capacitance in series with a silicon branch that gives the solved
admittance at 14 GHz. The chip's back side is taken as grounded through its die attach,
and the floating back side is a bound run. The stated error bounds are 5 % on L, 10 % on R
and 15 % on the shunt admittance. No full-wave field solver is available, so every spiral
figure is the method's estimate.

Every rppd is 1.6 um long, so that its two heads, which the kit's corners hold fixed, stay
under 15 % of its value (tests/test_heads.py). SKYDSA contains no feedback amplifier and no
self-biased block, so no stability or start-up row applies.

The drawn leaves and cells are shown below (tools/layout_plot.py, from the GDS that
tools/layout.py writes). Each leaf sits in a p+ substrate-tie ring on VSS, the switch
beside the tie and R_sh beside C_B in a shunt leaf. A large cell is its leaves and its
spirals abutted, the tie rings overlapping by their insets, with no wire between them.
Every wire between the 16 dB cell's leaves is the lead of a spiral, so the spiral method
solves it. tools/cell_drc.sh runs the kit's DRC deck on each large cell in CI, and
`make coupling` prints the mutual inductance of the spirals placed in each. Port A comes out on a TopMetal1 landing on the east
edge. Each spiral is the kit's inductor2 shape, with its IND marker and fill blocking, its
leads ending on TopMetal2 and TopMetal1 landings, and a tie ring that is cut open so that
it forms no shorted turn. Where a lead pair over 5 um wide runs more than 50 um outside
its marker, as the arm spirals' do, LB steps out to 5 um from LA (the kit's TM2.bR).

![drawn shunt leaves](doc/plots/layout_shunt.png)

![drawn driver](doc/plots/layout_driver.png)

![drawn spirals](doc/plots/layout_spirals.png)

![drawn pi leaves](doc/plots/layout_pi.png)

![drawn leaves of the 16 dB cell](doc/plots/layout_switched.png)

![4 and 8 dB cells](doc/plots/layout_att4_att8.png)

![16 dB cell](doc/plots/layout_att16.png)

Three documents in doc/ go with this one. Changes from the GaAs pHEMT original explains
gate polarity, Ron times Coff, substrate loss and the cascade order. SKYDSA design review
holds the reviews of the plan, of the first circuit and of the drawn leaves, the status of
each finding and the bit-error table behind the biases. Design failures records each
failure met so far, with its cause and fix.

## 2. Verification and sign-off

The project is judged by `signoff`, the sign-off tool that this project needs installed
beside ngspice 45, Magic, Netgen, KLayout and the IHP SG13G2 kit under $PDK_ROOT. The last
line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. Items that are
not built or not met yet are listed in signoff/pending, which CI prints. The following
configurations are run.

| configuration | kind | what it judges |
|---|---|---|
| signoff/skydsa.toml | models | every row of the locked limits (signoff/skydsa.limits.toml) on the whole circuit at five corners, with the drawn leaves extracted |
| signoff/dsa_shunt05.toml, dsa_shunt1.toml, dsa_shunt2.toml | analog | DRC, LVS and extraction of each shunt leaf, and its reference loss against its share of the noise budget (0.1, 0.1 and 0.15 dB) at tt, slow_hot and fast_cold |
| signoff/dsa_pi4.toml, dsa_pi8.toml, dsa_spdt16.toml, dsa_thru16.toml, dsa_pad16.toml | analog | DRC, LVS and extraction with wire resistance of each leaf of the large cells, and its reference loss against its share of the noise budget (0.9, 1.1, 0.97 and 0.06 dB) or, for the pad, its loss (15.5 to 17 dB) |
| signoff/dsa_drv.toml | analog | DRC, LVS and extraction of the driver, and its EN to ENB skew (at most 50 ps) |

The control block has no configuration of its own. Its testbench and its flow are command
benches of signoff/skydsa.toml with no corners, and their rows, like the serial bench's,
are the project's own and stand in that file beside the included limits. Two more rows
of the project's own hold the transistor circuit's steps: sp64's non-monotone count is
zero at every corner, and the model's 64 states agree with the transistor circuit's
within 0.05 dB of insertion loss, because reference loss alone cannot see the bit
mapping.
| signoff/dsa_ind_line.toml, dsa_ind_line2.toml, dsa_ind_trim.toml, dsa_ind_port.toml, dsa_ind_arm.toml | analog | DRC and LVS of each spiral (the kit's KLayout deck, which knows inductor2), its own extracted netlist against the schematic and against Magic's capacitance, and its inductance at 14 GHz within 5 % of the value that the cells were tuned on |

The drawn leaves are dsa_shunt05, dsa_shunt1, dsa_shunt2, the five leaves of the large
cells, dsa_drv and the five spirals.
Magic extracts no inductance and the kit has no inductor model, so each spiral is signed
off on the netlist that python3 -m skydsa.spiral writes from its GDS (`extracted` in the
configurations), and the schematic of each spiral leaf names the kit's inductor2 with its
drawn geometry and the method's ladder (tests/test_spiral_leaves.py holds the two
together). The cells dsa_att05 to dsa_att16 are levels above their leaves, included by the
decks and by the model bench and not listed as cells, so that each drawn leaf reaches every
bench from its extracted netlist. The model bench writes the source of every leaf to its
log at each corner.

The benches are plain ngspice decks in benches/. Their raw data are reduced by the skydsa
Python package (numpy, scipy, scikit-rf), which also holds the cascade model and the spiral
method.

| bench | analysis | figures |
|---|---|---|
| sp64 | S-parameters (sp analysis), both ports, 64 codes, 10 to 18 GHz | return loss, RMS amplitude and phase error, each bit's error, worst state error, largest and smallest step, non-monotone code pairs |
| nf | AC and .noise in code 0, noiseless ports | noise figure against 290 K |
| settle | transient, 14 GHz tone, code 31 to 32 | settling time within 0.1 dB |
| iq | transient at rest in codes 0, 21, 42, 63 | supply current |
| func | transient, 14 GHz tone, pins stepping 0, 21, 42, 63 | worst held-state error |
| p1db | transient, 14 GHz at -20 and +5 dBm, codes 0 and 63 | compression |
| serial | transient at tt, 14 GHz tone at code 31, code 32 shifted in and latched by LE, then RSTB | settling after LE, step errors, disturbance of the tone during the shift |
| ctrl_logic | command: tools/ctrl_sim.sh, Icarus testbench and reset test of the RTL | failures, unknown outputs after RSTB, reset code |
| ctrl_flow | command: tools/ctrl_flow.sh, the stock flow on dsa_ctrl, KLayout DRC, OpenSTA at slow and fast with a 5 % derate, and the two testbenches on the routed netlist | route violations, DRC errors, setup and hold slack, area, gate-level failures |
| ctrl_bridge | the bit buffer of dsa_ctrl into a driver, recorded, used by no row | edges and output resistance behind the Icarus bridges |
| model | each cell in both states, then the 64-state cascade in the order and bit mapping read from spice/skydsa.sp, and the transistor circuit in 64 states from sp64's deck | non-monotone steps, smallest step, agreement with the transistors on reference loss and on every state |
| cell_* | each cell on its own, both states and both ports | step and phase error, return loss |
| leaf_shunt* | each shunt leaf across a 50 ohm line | reference loss, step at 14 GHz |
| leaf_pi4, leaf_pi8, leaf_spdt16, leaf_thru16, leaf_pad16 | each leaf of the large cells in its reference state between 50 ohm ports (the through-arm middle across a line) | reference loss, or the pad's loss |
| leaf_ind_* | each spiral with LB grounded | series inductance, resistance and Q at 14 GHz |

The benches drive the top cell in parallel mode, with PS, LE and RSTB held high through
1 kohm, and RSTB follows the supply as at power-up while the operating point is found.
nf, iq, the model bench and the serial bench simulate dsa_ctrl at transistor level, as
the kit's standard cells extracted from the kit's layout by Magic. In settle and func,
where a 14 GHz tone holds the step at 2 ps, the routed gate netlist runs in Icarus under
ngspice (d_cosim) behind bridges whose edges and source resistance are those of the bit
buffer (benches/ctrl_cosim.inc). sp64, with 64 operating points a run, and p1db, with
four copies of the circuit, drive the bit lines of skydsa_rf as the block's output
buffers hold them in parallel mode, from the rail through 2 kohm. Design failures,
entries 15 to 17, give the run times behind these choices.

Five planted faults are run, each a patch that signoff applies to a copy of the project.

| patch | slip | must fail |
|---|---|---|
| tests/faults/att16_enable_crossed.patch | EN and ENB of the 16 dB bit crossed at its cell | function_tt |
| tests/faults/att05_att1_enables_swapped.patch | enables of the 0.5 and 1 dB cells swapped in the top cell | sp64_monotonic, the transistor circuit's own steps |
| tests/faults/att8_series_resistor_decimal.patch | R_s of the 8 dB cell's leaf drawn 1.3 um wide instead of 13 um | monotonic, at every corner, through the cascade model |
| tests/faults/shunt_drain_via2_missing.patch | Via2 left out of the switch drain's stack in the layout script | LVS of dsa_shunt2 |
| tests/faults/ctrl_so_rising_edge.patch | SO launched on the rising edge of SCLK | the control block's testbench (ctrl_testbench) |

The control block is synthesisable SystemVerilog (rtl/dsa_ctrl.sv) with a self-checking
Icarus testbench around a reference model of its register (benches/dsa_ctrl_tb.sv), a
reset test that fails on any unknown output (benches/dsa_ctrl_reset_tb.sv) and the kit's
stock OpenROAD flow (flow/dsa_ctrl, run by tools/ctrl_flow.sh) with SCLK at 50 MHz, LE
timed as a clock of its own, and the slow and fast corners. spice/dsa_ctrl.sp is written
from the flow's routed netlist by tools/ctrl_netlist.py, and signoff compares it with the
one that CI rebuilds.

`signoff run --release` applies the release bars, under which nothing may stand open. Its
result on the commit of the datasheet's run is given in SKYDSA datasheet, Section 7.

## 3. Build and test

The test command is

    make test

which runs the Python tests, writes the GDS of the drawn leaves into build/gds (`make gds`),
extracts the spirals from it into build/spirals (`make spirals`), takes the control block
through the stock flow into build/ctrl (`make ctrl`) and then runs `signoff run` on every
configuration in signoff/, the whole circuit first. It needs Python 3.11 with numpy,
scipy, scikit-rf, matplotlib, pytest and gdstk, which .ci/run installs, and the stock flow under
$FLOW_HOME with OpenROAD, Yosys, OpenSTA and Icarus Verilog.

The other targets are given in the following table.

| target | what it does |
|---|---|
| `make sp64 CORNER=fast_cold` | one bench at one corner (any deck bench of signoff/skydsa.toml) |
| `make model_states CORNER=slow_hot` | the cascade model's 64 Touchstone files and table at one corner, from the last signoff run (below) |
| `make p1db_sweep` | recorded compression sweep, -20 to +15 dBm at 14 GHz, tt and slow_hot |
| `make crossings` | the cell benches, sp64 and the model at the three corner crossings outside CI |
| `make model_mismatch` | the model bench with 20 fixed-seed mismatch samples at the corner of its smallest step (SMALLEST, slow_hot by default) |
| `make spiral_bounds` | sp64 and the model with every spiral's L, R or C moved by the method's error bound, each way, and with the chip's back side floating, at the corners of the worst RMS amplitude error and of the smallest step (BOUNDS, slow_hot and fast_cold by default) |
| `make ctrl` | the control block through the stock flow into build/ctrl, with its figures, its SPICE netlist and its Icarus build for settle and func |
| `make ctrl_netlist` | spice/dsa_ctrl.sp from the last `make ctrl` |
| `make ctrl_sim` | the control block's testbench and reset test on the RTL |
| `make tables` | the sizing tables in tables/ |
| `make plots LABEL="..." SWEEP_LABEL="..."` | the datasheet's curves, each labelled with its run |
| `make layout_plots` | the pictures of the drawn leaves |
| `python3 tools/results_table.py --fill doc/datasheet.md` | the datasheet's tables from the last signoff run, and `--fill README.md` the headline table above |

The model bench leaves what it measured in cells/ of its folder at each corner
(build/signoff/skydsa/spec/model/CORNER/cells after `make signoff`): the reference and
attenuated states of each cell as NAME_0.s2p and NAME_1.s2p, the whole circuit's reference
state as skydsa_ref.s2p, and corner.txt with the temperature and the source of each leaf.
The command

    python3 -m skydsa.model --corner slow_hot [--run build/signoff/skydsa/spec/model] [--out build/model]

cascades those 12 cell files and writes OUT/CORNER/code00.s2p to code63.s2p and
OUT/CORNER/table.txt, with the attenuation and insertion phase against code 0 and the worse
return loss of the two ports for every code at 10, 14 and 18 GHz. It prints the model's
figures. A bench run by `signoff sim` lands in build/signoff/skydsa.sim.model/spec/model,
which --run (or MODEL_RUN) takes. A missing or garbled file stops the command with one
message and leaves any earlier OUT/CORNER as it was.
