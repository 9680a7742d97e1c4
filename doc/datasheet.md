# SKYDSA 6-bit digital step attenuator, 10 to 18 GHz

## 1. Description

SKYDSA is a 6-bit digital step attenuator with a 0.5 dB step and a 31.5 dB range for the
10 to 18 GHz receive channel of an imaging-radar chip on IHP SG13G2. It is placed behind
the channel's LNA, so its reference-state loss adds to the system noise figure, and it is
built to keep that loss low. The 0.5, 1 and 2 dB bits are simplified T cells: a shunt
branch of switch and rppd resistor with a MIM capacitor C_B across the resistor, and no
switch in the through path. C_B cancels the phase lead of the attenuated state. The 4 and
8 dB bits are switched pi cells and the 16 dB bit switches between a through line and a
pi pad. Each bit has its own CMOS inverter driver with rhigh gate feeds, and the block
draws only the drivers' leakage at rest.

Features:
- 0.5 dB step, 64 states, 31.5 dB range, no trim
- reference insertion loss of at most 4.1 dB and noise figure of at most 4.7 dB over the corners
- return loss of at least 13 dB in every state
- RMS amplitude error of at most 0.4 dB and RMS phase error of at most 2.3 deg, with mismatch, over 10 to 18 GHz
- one 1.2 V supply (1.08 to 1.32 V), -40 to 105 C, quiescent current under 0.1 uA at tt
- settling to 0.1 dB in under 11 ns after the major carry

The figures are those of the CI run named in Section 3, and that section gives them at
every corner.

The RF path is a cascade of six two-state cells. The matched 4, 8 and 16 dB cells sit at
the ports and between the shunt cells, so that the shunt cells' reflections are separated.

```
 D0..D5 ──> 6 x dsa_drv ──EN, ENB──> cells

 RFIN ─> dsa_att4 ─> dsa_att1 ─> dsa_att16 ─> dsa_att2 ─> dsa_att8 ─> dsa_att05 ─> RFOUT
          4 dB pi     1 dB sT     16 dB SP     2 dB sT     8 dB pi     0.5 dB sT
```

## 2. Pins and control

The top cell `skydsa` (spice/skydsa.sp) has the following pins.

| pin | type | description |
|---|---|---|
| RFIN | RF, 50 ohm | input, held at 0 V DC inside the block |
| RFOUT | RF, 50 ohm | output, held at 0 V DC inside the block; the path is passive and can be used in either direction |
| D0 to D5 | 1.2 V CMOS input | attenuation control, D0 the 0.5 dB bit and D5 the 16 dB bit, high to attenuate |
| VDD | supply, 1.08 to 1.32 V | feeds the six drivers only |
| VSS | ground | RF ground and p-substrate |

The control pins are static, with no clock or latch. Each pin drives one inverter gate
(4 um NMOS, 8 um PMOS) and must be driven at all times. Code k = D5..D0 as a binary number
gives k times 0.5 dB over code 0, the reference state. The following table gives every
code with its attenuation at tt, relative to code 0 (whole circuit, drawn leaves
extracted, from the run of Section 3).

<!-- generated: truth -->
| code | D5 D4 D3 D2 D1 D0 | nominal (dB) | 10 GHz | 14 GHz | 18 GHz |
|---|---|---|---|---|---|
| 0 | 0 0 0 0 0 0 | 0.0 | 0.00 | 0.00 | 0.00 |
| 1 | 0 0 0 0 0 1 | 0.5 | 0.39 | 0.39 | 0.34 |
| 2 | 0 0 0 0 1 0 | 1.0 | 0.90 | 0.95 | 0.96 |
| 3 | 0 0 0 0 1 1 | 1.5 | 1.31 | 1.32 | 1.28 |
| 4 | 0 0 0 1 0 0 | 2.0 | 1.88 | 1.91 | 1.90 |
| 5 | 0 0 0 1 0 1 | 2.5 | 2.24 | 2.27 | 2.25 |
| 6 | 0 0 0 1 1 0 | 3.0 | 2.92 | 2.94 | 2.81 |
| 7 | 0 0 0 1 1 1 | 3.5 | 3.29 | 3.30 | 3.15 |
| 8 | 0 0 1 0 0 0 | 4.0 | 3.99 | 4.00 | 3.97 |
| 9 | 0 0 1 0 0 1 | 4.5 | 4.38 | 4.38 | 4.32 |
| 10 | 0 0 1 0 1 0 | 5.0 | 4.88 | 4.92 | 4.90 |
| 11 | 0 0 1 0 1 1 | 5.5 | 5.29 | 5.29 | 5.23 |
| 12 | 0 0 1 1 0 0 | 6.0 | 5.89 | 5.91 | 5.83 |
| 13 | 0 0 1 1 0 1 | 6.5 | 6.25 | 6.27 | 6.18 |
| 14 | 0 0 1 1 1 0 | 7.0 | 6.91 | 6.92 | 6.72 |
| 15 | 0 0 1 1 1 1 | 7.5 | 7.28 | 7.27 | 7.06 |
| 16 | 0 1 0 0 0 0 | 8.0 | 8.07 | 8.07 | 8.05 |
| 17 | 0 1 0 0 0 1 | 8.5 | 8.49 | 8.46 | 8.42 |
| 18 | 0 1 0 0 1 0 | 9.0 | 8.98 | 9.03 | 8.98 |
| 19 | 0 1 0 0 1 1 | 9.5 | 9.40 | 9.42 | 9.35 |
| 20 | 0 1 0 1 0 0 | 10.0 | 9.93 | 9.93 | 9.89 |
| 21 | 0 1 0 1 0 1 | 10.5 | 10.34 | 10.32 | 10.26 |
| 22 | 0 1 0 1 1 0 | 11.0 | 10.97 | 10.97 | 10.78 |
| 23 | 0 1 0 1 1 1 | 11.5 | 11.38 | 11.36 | 11.15 |
| 24 | 0 1 1 0 0 0 | 12.0 | 12.06 | 12.07 | 12.02 |
| 25 | 0 1 1 0 0 1 | 12.5 | 12.48 | 12.46 | 12.39 |
| 26 | 0 1 1 0 1 0 | 13.0 | 12.96 | 13.00 | 12.93 |
| 27 | 0 1 1 0 1 1 | 13.5 | 13.38 | 13.39 | 13.29 |
| 28 | 0 1 1 1 0 0 | 14.0 | 13.94 | 13.93 | 13.81 |
| 29 | 0 1 1 1 0 1 | 14.5 | 14.35 | 14.32 | 14.18 |
| 30 | 0 1 1 1 1 0 | 15.0 | 14.96 | 14.94 | 14.69 |
| 31 | 0 1 1 1 1 1 | 15.5 | 15.37 | 15.33 | 15.06 |
| 32 | 1 0 0 0 0 0 | 16.0 | 16.27 | 16.26 | 16.16 |
| 33 | 1 0 0 0 0 1 | 16.5 | 16.69 | 16.66 | 16.53 |
| 34 | 1 0 0 0 1 0 | 17.0 | 17.19 | 17.17 | 17.06 |
| 35 | 1 0 0 0 1 1 | 17.5 | 17.60 | 17.57 | 17.44 |
| 36 | 1 0 0 1 0 0 | 18.0 | 18.21 | 18.15 | 18.00 |
| 37 | 1 0 0 1 0 1 | 18.5 | 18.58 | 18.52 | 18.37 |
| 38 | 1 0 0 1 1 0 | 19.0 | 19.13 | 19.06 | 18.90 |
| 39 | 1 0 0 1 1 1 | 19.5 | 19.50 | 19.43 | 19.27 |
| 40 | 1 0 1 0 0 0 | 20.0 | 20.26 | 20.25 | 20.16 |
| 41 | 1 0 1 0 0 1 | 20.5 | 20.68 | 20.65 | 20.54 |
| 42 | 1 0 1 0 1 0 | 21.0 | 21.17 | 21.14 | 21.04 |
| 43 | 1 0 1 0 1 1 | 21.5 | 21.59 | 21.54 | 21.41 |
| 44 | 1 0 1 1 0 0 | 22.0 | 22.20 | 22.14 | 22.00 |
| 45 | 1 0 1 1 0 1 | 22.5 | 22.57 | 22.51 | 22.37 |
| 46 | 1 0 1 1 1 0 | 23.0 | 23.11 | 23.04 | 22.88 |
| 47 | 1 0 1 1 1 1 | 23.5 | 23.48 | 23.40 | 23.24 |
| 48 | 1 1 0 0 0 0 | 24.0 | 24.34 | 24.33 | 24.22 |
| 49 | 1 1 0 0 0 1 | 24.5 | 24.76 | 24.72 | 24.60 |
| 50 | 1 1 0 0 1 0 | 25.0 | 25.26 | 25.24 | 25.13 |
| 51 | 1 1 0 0 1 1 | 25.5 | 25.68 | 25.63 | 25.50 |
| 52 | 1 1 0 1 0 0 | 26.0 | 26.26 | 26.17 | 26.00 |
| 53 | 1 1 0 1 0 1 | 26.5 | 26.67 | 26.56 | 26.37 |
| 54 | 1 1 0 1 1 0 | 27.0 | 27.18 | 27.08 | 26.90 |
| 55 | 1 1 0 1 1 1 | 27.5 | 27.59 | 27.47 | 27.28 |
| 56 | 1 1 1 0 0 0 | 28.0 | 28.34 | 28.32 | 28.22 |
| 57 | 1 1 1 0 0 1 | 28.5 | 28.75 | 28.72 | 28.60 |
| 58 | 1 1 1 0 1 0 | 29.0 | 29.24 | 29.21 | 29.10 |
| 59 | 1 1 1 0 1 1 | 29.5 | 29.66 | 29.61 | 29.48 |
| 60 | 1 1 1 1 0 0 | 30.0 | 30.25 | 30.16 | 30.00 |
| 61 | 1 1 1 1 0 1 | 30.5 | 30.66 | 30.55 | 30.37 |
| 62 | 1 1 1 1 1 0 | 31.0 | 31.16 | 31.06 | 30.87 |
| 63 | 1 1 1 1 1 1 | 31.5 | 31.57 | 31.45 | 31.25 |
<!-- end -->

## 3. Electrical characteristics

The tables of this section are generated by tools/results_table.py (`--fill`) from the
signoff run that .ci/run made on commit 451efd5, and are not edited by hand. Unless a row
says otherwise, each figure is the worst over 10 to 18 GHz with 50 ohm ports. In the
source column, extracted means the whole circuit with the three shunt leaves and the six
drivers extracted from their layout, and with the spirals, the wires from each leaf to its
spiral and the 4, 8 and 16 dB cells as schematic estimates. Model means the cascade model
of Section 3.3, whose cells are simulated in the same run with the same extracted leaves.

The corners are given in the following table. The noise figure is referred to a 290 K
source at every corner.

| corner | devices | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.2 V | 27 C | typical |
| slow_hot | slow | 1.08 V | 105 C | wcs |
| slow_cold | slow | 1.08 V | -40 C | wcs |
| fast_cold | fast | 1.32 V | -40 C | bcs |
| cross_hot | slow | 1.08 V | 105 C | bcs |

### 3.1 Characteristics at every corner

The following table holds every row of the specification with its limit, and the figures
that the benches print beside them. The mismatch rows are the worst of 20 fixed-seed
samples at each corner. The compression row is a stretch goal of the specification and gates
nothing. A blank cell is a figure that is taken at tt only.

<!-- generated: characteristics -->
| characteristic | unit | limit | source | tt | slow_hot | slow_cold | fast_cold | cross_hot |
|---|---|---|---|---|---|---|---|---|
| reference insertion loss, worst over 10 to 18 GHz | dB |  | extracted | 3.08 | 3.96 | 3.32 | 2.69 | 4.04 |
| reference insertion loss at 14 GHz | dB |  | extracted | 2.89 | 3.74 | 3.13 | 2.53 | 3.79 |
| reference noise figure, worst over 10 to 18 GHz | dB | at most 7.5 | extracted | 3.09 | 4.57 | 2.76 | 2.25 | 4.67 |
| reference noise figure at 14 GHz | dB |  | extracted | 2.98 | 4.45 | 2.68 | 2.15 | 4.51 |
| return loss, both ports, all 64 states | dB | at least 10 | extracted | 13.5 | 13 | 13.4 | 13.2 | 13 |
| attenuation range of code 63, least over the band | dB |  | extracted | 31.2 | 30.9 | 31 | 31.9 | 31.5 |
| RMS amplitude error, 63 states | dB | at most 0.5 | extracted | 0.185 | 0.365 | 0.307 | 0.352 | 0.252 |
| RMS amplitude error, worst of 20 mismatch samples | dB | at most 0.5 | extracted | 0.22 | 0.396 | 0.338 | 0.392 | 0.304 |
| RMS phase error, 63 states | deg | at most 6 | extracted | 1.5 | 2.09 | 1.97 | 1.58 | 1.93 |
| RMS phase error, worst of 20 mismatch samples | deg |  | extracted | 1.56 | 2.27 | 2.09 | 1.62 | 2.01 |
| non-monotone code pairs | count | at most 0 | model | 0 | 0 | 0 | 0 | 0 |
| smallest step between adjacent codes | dB |  | model | 0.322 | 0.29 | 0.301 | 0.296 | 0.326 |
| settling to 0.1 dB after the 31 to 32 edge | ns | at most 30 | extracted | 6.36 | 7.36 | 10.2 | 5.07 | 4.79 |
| step from code 31 to 32 at 14 GHz | dB |  | extracted | 0.932 | 1.13 | 1.09 | 0.689 | 0.854 |
| largest output excursion after that edge | dB |  | extracted | -5.58 | -6.21 | -9.33 | -7.3 | -5.74 |
| quiescent supply current | uA | at most 1 | extracted | 0.0238 |  |  |  |  |
| held-state error of codes 21, 42, 63 | dB | at most 1 | extracted | 0.177 | 0.283 | 0.266 | 0.434 | 0.285 |
| compression at +5 dBm input, codes 0 and 63 | dB | at most 1 (stretch) | extracted | 0.162 | 0.405 | 0.066 | 0.079 | 0.28 |
| model against transistors, reference loss at 14 GHz | dB | at most 0.3 | model | 0.00887 | 0.00729 | 0.00415 | 0.0126 | 0.0186 |
<!-- end -->

### 3.2 Bit errors

Each bit's error is its attenuation less its nominal weight, signed worst over the band
(sp64). The steps are biased rather than centred, because every resistor of the kit moves
the same way at a corner, so the shunt cells move with it while the matched cells do not.
The biases are chosen so that no carry loses its step (SKYDSA design review, Section 6).

<!-- generated: bit-errors -->
| bit | unit | source | tt | slow_hot | slow_cold | fast_cold | cross_hot |
|---|---|---|---|---|---|---|---|
| D0, 0.5 dB | dB | extracted | -0.158 | -0.200 | -0.182 | -0.113 | -0.165 |
| D1, 1 dB | dB | extracted | -0.097 | -0.200 | -0.174 | +0.062 | -0.086 |
| D2, 2 dB | dB | extracted | -0.127 | -0.351 | -0.288 | +0.128 | -0.176 |
| D3, 4 dB | dB | extracted | -0.029 | +0.051 | -0.033 | +0.043 | +0.054 |
| D4, 8 dB | dB | extracted | +0.073 | +0.149 | +0.106 | +0.107 | +0.120 |
| D5, 16 dB | dB | extracted | +0.271 | +0.299 | +0.276 | +0.394 | +0.298 |
<!-- end -->

### 3.3 Cascade model

The cascade model takes each cell's two states from block simulations of the same run and
corner and cascades them as transfer matrices in the order of the RF path. The following
table gives its figures beside the same figures of the whole transistor circuit. The two
agree within 0.02 dB on reference loss at 14 GHz, against the 0.3 dB that the
specification allows. In the model each cell is switched by an ideal control voltage
through 1 kohm rather than by its driver, and its noise figure is the passive figure of
its S-parameters at the corner's temperature. The two differ by at most 0.08 dB in noise
figure, 0.005 dB in RMS amplitude error and 0.07 deg in RMS phase error.

<!-- generated: beside -->
| figure | unit | source | tt | slow_hot | slow_cold | fast_cold | cross_hot |
|---|---|---|---|---|---|---|---|
| reference noise figure, worst | dB | extracted | 3.09 | 4.57 | 2.76 | 2.25 | 4.67 |
| reference noise figure, worst | dB | model | 3.05 | 4.51 | 2.73 | 2.22 | 4.59 |
| RMS amplitude error | dB | extracted | 0.185 | 0.365 | 0.307 | 0.352 | 0.252 |
| RMS amplitude error | dB | model | 0.185 | 0.366 | 0.307 | 0.349 | 0.247 |
| RMS phase error | deg | extracted | 1.5 | 2.09 | 1.97 | 1.58 | 1.93 |
| RMS phase error | deg | model | 1.51 | 2.12 | 1.98 | 1.56 | 2 |
| return loss, all states | dB | extracted | 13.5 | 13 | 13.4 | 13.2 | 13 |
| return loss, all states | dB | model | 13.5 | 13 | 13.4 | 13.2 | 13 |
| reference insertion loss at 14 GHz | dB | extracted | 2.89 | 3.74 | 3.13 | 2.53 | 3.79 |
| reference insertion loss at 14 GHz | dB | model | 2.89 | 3.73 | 3.13 | 2.52 | 3.77 |
<!-- end -->

The model is also a user's view of the block. After a signoff run,

    python3 -m skydsa.model --corner slow_hot

writes build/model/slow_hot/code00.s2p to code63.s2p, one Touchstone file a state, and
table.txt with the attenuation, insertion phase and return loss of every code at 10, 14
and 18 GHz (`make model_states CORNER=...`). It reads the cells that the model bench left
in build/signoff/skydsa/spec/model/CORNER/cells, and stops with one message, writing
nothing, if the run, a cell or a file is missing or garbled. The whole circuit's own 64
states are in build/signoff/skydsa/spec/sp64/CORNER/touchstone after the same run.

### 3.4 Drawn leaves

The leaves are signed off in their own configurations, at tt, slow_hot and fast_cold, in
the same CI run. The reference loss of each shunt leaf across a 50 ohm line is held to its
share of the noise budget.

<!-- generated: leaves -->
| cell | row | unit | limit | source | worst | where |
|---|---|---|---|---|---|---|
| dsa_shunt05 | leaf_ref_loss | dB | at most 0.1 | extracted | 0.0762 | fast_cold |
| dsa_shunt1 | leaf_ref_loss | dB | at most 0.1 | extracted | 0.0483 | fast_cold |
| dsa_shunt2 | leaf_ref_loss | dB | at most 0.15 | extracted | 0.0875 | fast_cold |
| dsa_drv | driver_skew | ps | at most 50 | extracted | 38.4 | slow_hot |
<!-- end -->

### 3.5 Recorded runs outside CI

These runs are too long for CI or lie outside its corners. They were made once on commit
451efd5, the commit of the CI run above, with the drawn leaves extracted and the spirals
and large cells as schematic estimates.

The compression sweep (`make p1db_sweep`) drives a 14 GHz tone from -20 to +15 dBm in
codes 0 and 63. Its input P1dB is given in the following table.

| state | tt | slow_hot |
|---|---|---|
| code 0 | +9.9 dBm | +7.7 dBm |
| code 63 | +11.9 dBm | +9.6 dBm |

The crossings that CI does not run (`make crossings`) pair fast transistors with wcs
passives at -40 C and 1.32 V (fast_cold_wcs), fast transistors at 105 C and 1.08 V
(fast_hot_low), and slow transistors with bcs passives at -40 C and 1.08 V
(slow_cold_bcs). The whole circuit gives the figures in the following table (sp64, and
the model for the smallest step). Every row of the specification that these benches
judge holds at the three crossings, the 3 deg stretch row of phase error included.

| figure | unit | fast_cold_wcs | fast_hot_low | slow_cold_bcs |
|---|---|---|---|---|
| return loss, all states | dB | 12.9 | 14.1 | 13.4 |
| RMS amplitude error | dB | 0.256 | 0.192 | 0.292 |
| RMS phase error | deg | 2.73 | 1.74 | 1.29 |
| smallest step (model) | dB | 0.308 | 0.324 | 0.340 |
| reference insertion loss, worst | dB | 2.62 | 3.62 | 3.38 |

On their own benches at the crossings, the 2 dB cell's attenuated phase reaches -3.73 deg
at 18 GHz (fast_cold_wcs), every other cell stays within 2.91 deg, and the largest step
error of a cell is +0.47 dB (the 16 dB cell at slow_cold_bcs). The driver's skew stays
under 42 ps. The driver itself leaks 69 nA at fast_hot_low, where no row bounds the
current.

The mismatch run of the model (`make model_mismatch`) runs the model bench with 20
fixed-seed samples at slow_hot, the corner of its smallest step. The smallest step of
the worst sample is 0.282 dB, against 0.290 dB without mismatch, and no sample loses a
step. The model's RMS amplitude error spans 0.346 to 0.405 dB over the samples. The model
command takes a sample's folder as its corner (for example `--run
build/signoff/model_mismatch/spec/model --corner slow_hot_sample_12`).

## 4. Typical performance curves

The curves are drawn by tools/plots.py from the run of Section 3, except the compression
sweep, which comes from the recorded run of Section 3.5. Every curve is of the whole
circuit with the drawn leaves extracted.

![states and RMS errors](plots/states_and_errors.png)

![noise figure and return loss](plots/noise_and_match.png)

![settling at the major carry](plots/settling.png)

![compression](plots/compression.png)

The drawn leaves are shown below (tools/layout_plot.py, from the GDS that tools/layout.py
writes). Each leaf sits in a p+ substrate-tie ring on VSS, with the switch beside the tie
and R_sh beside C_B. Port A leaves on a TopMetal1 landing at the east edge.

![drawn shunt leaves](plots/layout_shunt.png)

![drawn driver](plots/layout_driver.png)

## 5. Application notes

### 5.1 RF connection and DC

RFIN and RFOUT are held at 0 V by the block's DC returns and spirals, so neither may carry
DC. An LNA whose output sits at a bias voltage must couple through its own series
capacitor. A 2 pF MIM (about 37 um square) adds under 0.03 dB at 10 GHz in a 50 ohm line.
No DC block is placed inside SKYDSA, because its bias resistor would set a time constant of
tens of nanoseconds on every control change.

### 5.2 Control timing and the major carry

A new code takes effect as soon as the pins change, and settles to 0.1 dB within the time
of Section 3.1. At the 31 to 32 carry five bits fall while D5 rises, and the cells do not
switch at the same instant, so the output swings by several decibels for a few
nanoseconds before it settles (the excursion row of Section 3.1 and the settling curve of
Section 4). Codes should be changed between radar chirps or in a blanking interval, and all
six pins should change within a few hundred picoseconds of each other. Pins that change
far apart pass through intermediate codes.

### 5.3 Placement behind the LNA

The block's noise figure equals its loss at 290 K and exceeds it when hot. Behind an LNA
of gain G, it adds (F - 1) / G to the channel's noise factor. With a 20 dB LNA of 3 dB
noise figure, the worst 4.7 dB of Section 3.1 raises the channel's noise figure by about
0.04 dB. The return loss of at least 13 dB in every state keeps the LNA's load close to
50 ohm at every code. Input compression is well above the output level of a receive LNA
(Section 3.5).

## 6. Limitations

- The spirals are not drawn. The kit has no inductor model and Magic extracts no
  inductance, so every spiral is the project's lumped model of the kit's inductor2 with L
  and R scaled from the PCell's own estimate. The wire from each drawn leaf to its spiral
  and the node joining the half branches are estimated too.
- The 4, 8 and 16 dB cells are not drawn yet. They are simulated as schematics with
  junction areas from their finger geometry and estimated wire loads.
- The substrate is a lossless ground in the schematic. Junction and MIM bottom-plate
  capacitance go straight to VSS, so substrate loss, which raises the reference loss, is
  not included.
- Every rppd is 1.6 um long, so its two heads, which the kit's corners hold fixed, are
  14.4 to 14.5 % of its value. The corners move the rest of the resistor as far as the
  kit allows, and no trim is provided.
- The figures of Section 3 hold for the block as drawn so far. Drawing the large cells and
  the spirals will replace their estimated inductance and wire loads with extracted ones,
  and may move the steps and the match.
- The noise figure is from .noise with noiseless ports referred to 290 K. ngspice devices
  are silent in transient, so the settling and compression runs carry no noise.

## 7. Sign-off status

The CI run of Section 3 (`bash .ci/run` on a fresh clone of commit 451efd5, 909 s on 8
cores shared with the recorded runs of Section 3.5) ends SIGNOFF PASS on all five
configurations. signoff/skydsa.toml judges every row of the specification on the whole
circuit at the five corners, with the 20-sample mismatch run, and catches both of its
planted circuit faults. Each of signoff/dsa_shunt05.toml, dsa_shunt1.toml, dsa_shunt2.toml
and dsa_drv.toml finds its drawn leaf clean in DRC, matched in LVS and within its own row
after extraction, and dsa_shunt2.toml catches the planted layout fault.

`signoff run --release` on the same commit also ends SIGNOFF PASS on all five
configurations. The release bars find nothing open, because every row of the
specification is met and the configurations judge only what is built. The two items that
signoff/pending still holds are the project's own: the layout of the 4, 8 and 16 dB cells
and of the spirals. The specification leaves these cells to later work, so they are
judged as schematics in a configuration of kind models, and every figure above says so.
