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
draws only the leakage of the drivers and of its control logic at rest. The code comes
from six parallel pins or from a serial bus with a latch strobe and a daisy-chain output,
and it holds 31.5 dB while RSTB is low at power-up.

Features:
- 0.5 dB step, 64 states, 31.5 dB range, no trim
- reference insertion loss of at most 6.4 dB and noise figure of at most 7.2 dB over the corners
- return loss of at least 12 dB in every state
- RMS amplitude error of at most 0.40 dB and RMS phase error of at most 4.2 deg, with mismatch, over 10 to 18 GHz
- one 1.2 V supply (1.08 to 1.32 V), -40 to 105 C, quiescent current under 0.1 uA at tt
- settling to 0.1 dB in under 13 ns after the major carry
- parallel or serial control at up to 50 MHz, latched by LE, with a daisy-chain output and 31.5 dB at reset

The figures are those of the sign-off run named in Section 3, and that section gives them
at every corner.

The RF path is a cascade of six two-state cells. The matched 4, 8 and 16 dB cells sit at
the ports and between the shunt cells, so that the shunt cells' reflections are separated.

```
 D0..D5, PS, SI, SCLK, LE, RSTB ──> dsa_ctrl ──B0..B5──> 6 x dsa_drv ──EN, ENB──> cells
                                        └──> SO

 RFIN ─> dsa_att4 ─> dsa_att1 ─> dsa_att16 ─> dsa_att2 ─> dsa_att8 ─> dsa_att05 ─> RFOUT
          4 dB pi     1 dB sT     16 dB SP     2 dB sT     8 dB pi     0.5 dB sT
```

## 2. Pins and control

The top cell `skydsa` (spice/skydsa.sp) has the following pins.

| pin | type | description |
|---|---|---|
| RFIN | RF, 50 ohm | input, held at 0 V DC inside the block |
| RFOUT | RF, 50 ohm | output, held at 0 V DC inside the block; the path is passive and can be used in either direction |
| D0 to D5 | 1.2 V CMOS input | parallel code, D0 the 0.5 dB bit and D5 the 16 dB bit, high to attenuate |
| PS | 1.2 V CMOS input | high for parallel control by D0 to D5, low for serial control, taken at the rising edge of LE |
| SI | 1.2 V CMOS input | serial data, shifted in on the rising edge of SCLK, most significant bit (D5) first |
| SCLK | 1.2 V CMOS input | serial clock, at most 50 MHz |
| LE | 1.2 V CMOS input | latch enable, see below |
| SO | 1.2 V CMOS output | the bit shifted out of the serial register, changed on the falling edge of SCLK, for the SI of the next channel |
| RSTB | 1.2 V CMOS input | asynchronous reset, low at power-up |
| VDD | supply, 1.08 to 1.32 V | feeds the control block and the six drivers only |
| VSS | ground | RF ground and p-substrate |

Every input must be driven at all times. Code k = D5..D0 as a binary number gives k
times 0.5 dB over code 0, the reference state. One applied-code register drives the bits.
RSTB low forces it to code 63 (31.5 dB) and selects parallel control, whatever the other
pins do. The register then works as follows.

- Parallel control (PS high). The register follows D0 to D5 while LE is high and holds
  while LE is low. With PS and LE tied high the block is a static parallel attenuator
  from the release of RSTB, with no LE edge.
- Serial control (PS low). A 6-bit word is shifted in on SI, most significant bit first,
  and the rising edge of LE applies it. SCLK must be held while LE is high.
- A change of PS takes effect only at the next rising edge of LE, so a mode change
  never applies a word by itself. The edge that applies a new mode applies that mode's
  word.
- SO presents each bit on the falling edge of SCLK before the rising edge that shifts
  it out, so the next channel samples it six rising edges after it entered SI, half a
  period after SO changed. Channels chained SO to SI on one SCLK and LE form one
  register of 6 bits a channel.
  The first word shifted in reaches the channel at the far end of the chain.

The timing that the block needs is given in the following table. The limits are those
that the stock flow's constraints time at the slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) corners with a 5 % derate, and the delays are the flow's OpenSTA figures on the
routed netlist (Section 3.6).

| parameter | min | max | unit |
|---|---|---|---|
| SCLK frequency | | 50 | MHz |
| SCLK high and low time | 10 | | ns |
| SI setup to the rising edge of SCLK | 2 | | ns |
| SI hold after the rising edge of SCLK | 2 | | ns |
| rising edge of LE after the last rising edge of SCLK | 10 | | ns |
| LE high time | 10 | | ns |
| next rising edge of SCLK after the falling edge of LE | 10 | | ns |
| PS setup to the rising edge of LE | 5 | | ns |
| PS hold after the rising edge of LE | 5 | | ns |
| D0 to D5 setup to the rising edge of LE, with LE pulsed | 5 | | ns |
| D0 to D5 hold after the falling edge of LE | 5 | | ns |
| RSTB low time | 20 | | ns |
| RSTB release before the next rising edge of SCLK or LE | 10 | | ns |
| SO after the falling edge of SCLK | 0.28 | 0.74 | ns |
| B0 to B5 after the rising edge of LE | 0.31 | 0.84 | ns |

The serial load is shown below at tt, from the serial bench of the CI run of commit ce3808d:
code 31 is held while code 32 is shifted in, LE applies it, and RSTB then applies code 63.

![serial load](plots/serial.png)

The following table gives every code with its attenuation at tt, relative to code 0
(whole circuit, drawn leaves extracted, from the run of Section 3).

<!-- generated: truth -->
| code | D5 D4 D3 D2 D1 D0 | nominal (dB) | 10 GHz | 14 GHz | 18 GHz |
|---|---|---|---|---|---|
| 0 | 0 0 0 0 0 0 | 0.0 | 0.00 | 0.00 | 0.00 |
| 1 | 0 0 0 0 0 1 | 0.5 | 0.38 | 0.36 | 0.31 |
| 2 | 0 0 0 0 1 0 | 1.0 | 0.87 | 0.89 | 0.78 |
| 3 | 0 0 0 0 1 1 | 1.5 | 1.25 | 1.23 | 1.09 |
| 4 | 0 0 0 1 0 0 | 2.0 | 1.94 | 1.97 | 1.81 |
| 5 | 0 0 0 1 0 1 | 2.5 | 2.30 | 2.33 | 2.16 |
| 6 | 0 0 0 1 1 0 | 3.0 | 2.93 | 2.90 | 2.55 |
| 7 | 0 0 0 1 1 1 | 3.5 | 3.29 | 3.24 | 2.89 |
| 8 | 0 0 1 0 0 0 | 4.0 | 4.07 | 4.03 | 3.98 |
| 9 | 0 0 1 0 0 1 | 4.5 | 4.44 | 4.39 | 4.29 |
| 10 | 0 0 1 0 1 0 | 5.0 | 4.94 | 4.93 | 4.77 |
| 11 | 0 0 1 0 1 1 | 5.5 | 5.32 | 5.26 | 5.09 |
| 12 | 0 0 1 1 0 0 | 6.0 | 6.00 | 5.98 | 5.79 |
| 13 | 0 0 1 1 0 1 | 6.5 | 6.36 | 6.34 | 6.14 |
| 14 | 0 0 1 1 1 0 | 7.0 | 7.00 | 6.91 | 6.54 |
| 15 | 0 0 1 1 1 1 | 7.5 | 7.36 | 7.26 | 6.88 |
| 16 | 0 1 0 0 0 0 | 8.0 | 8.10 | 8.13 | 8.26 |
| 17 | 0 1 0 0 0 1 | 8.5 | 8.53 | 8.53 | 8.63 |
| 18 | 0 1 0 0 1 0 | 9.0 | 8.93 | 9.03 | 9.07 |
| 19 | 0 1 0 0 1 1 | 9.5 | 9.37 | 9.43 | 9.44 |
| 20 | 0 1 0 1 0 0 | 10.0 | 10.13 | 10.20 | 10.17 |
| 21 | 0 1 0 1 0 1 | 10.5 | 10.56 | 10.61 | 10.54 |
| 22 | 0 1 0 1 1 0 | 11.0 | 11.10 | 11.14 | 10.92 |
| 23 | 0 1 0 1 1 1 | 11.5 | 11.53 | 11.54 | 11.29 |
| 24 | 0 1 1 0 0 0 | 12.0 | 12.17 | 12.16 | 12.23 |
| 25 | 0 1 1 0 0 1 | 12.5 | 12.60 | 12.56 | 12.60 |
| 26 | 0 1 1 0 1 0 | 13.0 | 13.01 | 13.07 | 13.06 |
| 27 | 0 1 1 0 1 1 | 13.5 | 13.44 | 13.47 | 13.43 |
| 28 | 0 1 1 1 0 0 | 14.0 | 14.19 | 14.22 | 14.14 |
| 29 | 0 1 1 1 0 1 | 14.5 | 14.63 | 14.62 | 14.51 |
| 30 | 0 1 1 1 1 0 | 15.0 | 15.17 | 15.16 | 14.90 |
| 31 | 0 1 1 1 1 1 | 15.5 | 15.60 | 15.56 | 15.28 |
| 32 | 1 0 0 0 0 0 | 16.0 | 16.16 | 16.20 | 16.14 |
| 33 | 1 0 0 0 0 1 | 16.5 | 16.55 | 16.56 | 16.47 |
| 34 | 1 0 0 0 1 0 | 17.0 | 17.06 | 17.06 | 16.92 |
| 35 | 1 0 0 0 1 1 | 17.5 | 17.46 | 17.42 | 17.25 |
| 36 | 1 0 0 1 0 0 | 18.0 | 18.22 | 18.15 | 17.93 |
| 37 | 1 0 0 1 0 1 | 18.5 | 18.59 | 18.51 | 18.29 |
| 38 | 1 0 0 1 1 0 | 19.0 | 19.13 | 19.01 | 18.72 |
| 39 | 1 0 0 1 1 1 | 19.5 | 19.50 | 19.37 | 19.08 |
| 40 | 1 0 1 0 0 0 | 20.0 | 20.22 | 20.24 | 20.14 |
| 41 | 1 0 1 0 0 1 | 20.5 | 20.62 | 20.59 | 20.47 |
| 42 | 1 0 1 0 1 0 | 21.0 | 21.13 | 21.10 | 20.94 |
| 43 | 1 0 1 0 1 1 | 21.5 | 21.53 | 21.46 | 21.27 |
| 44 | 1 0 1 1 0 0 | 22.0 | 22.28 | 22.19 | 21.94 |
| 45 | 1 0 1 1 0 1 | 22.5 | 22.65 | 22.55 | 22.29 |
| 46 | 1 0 1 1 1 0 | 23.0 | 23.20 | 23.05 | 22.73 |
| 47 | 1 0 1 1 1 1 | 23.5 | 23.57 | 23.41 | 23.09 |
| 48 | 1 1 0 0 0 0 | 24.0 | 24.21 | 24.33 | 24.36 |
| 49 | 1 1 0 0 0 1 | 24.5 | 24.65 | 24.73 | 24.73 |
| 50 | 1 1 0 0 1 0 | 25.0 | 25.12 | 25.19 | 25.15 |
| 51 | 1 1 0 0 1 1 | 25.5 | 25.56 | 25.59 | 25.52 |
| 52 | 1 1 0 1 0 0 | 26.0 | 26.38 | 26.38 | 26.26 |
| 53 | 1 1 0 1 0 1 | 26.5 | 26.82 | 26.79 | 26.63 |
| 54 | 1 1 0 1 1 0 | 27.0 | 27.29 | 27.24 | 27.05 |
| 55 | 1 1 0 1 1 1 | 27.5 | 27.73 | 27.65 | 27.42 |
| 56 | 1 1 1 0 0 0 | 28.0 | 28.28 | 28.36 | 28.36 |
| 57 | 1 1 1 0 0 1 | 28.5 | 28.72 | 28.77 | 28.74 |
| 58 | 1 1 1 0 1 0 | 29.0 | 29.19 | 29.23 | 29.16 |
| 59 | 1 1 1 0 1 1 | 29.5 | 29.63 | 29.63 | 29.53 |
| 60 | 1 1 1 1 0 0 | 30.0 | 30.45 | 30.42 | 30.26 |
| 61 | 1 1 1 1 0 1 | 30.5 | 30.88 | 30.82 | 30.64 |
| 62 | 1 1 1 1 1 0 | 31.0 | 31.36 | 31.28 | 31.06 |
| 63 | 1 1 1 1 1 1 | 31.5 | 31.80 | 31.69 | 31.44 |
<!-- end -->

## 3. Electrical characteristics

The tables of this section are generated by tools/results_table.py (`--fill`) from the
signoff run of commit 06bfb0a (`make signoff`, outside CI; Section 7), and are not edited by hand. Unless a
row says otherwise, each figure is the worst over 10 to 18 GHz with 50 ohm ports. In the
source column, extracted means the whole circuit with the three shunt leaves, the five
leaves of the 4, 8 and 16 dB cells (with their wire resistance) and the six drivers
extracted from their layout by Magic, and its 15 spirals (five drawn shapes) from
their own extracted netlists, which python3 -m skydsa.spiral writes from the layout
with the chip's back side grounded (Sections 3.4 and 6 give the method and its error bounds), and, where a bench carries dsa_ctrl at
transistor level, its kit cells as Magic extracts them from the kit's layout, with the
routed wire capacitance of the flow. The leaves of each large cell are abutted with no
wire between them. The wires between the cells and between the spiral and the branches
of the 0.5, 1 and 2 dB cells are estimates, and the mutual inductance of the 16 dB cell's
spirals is not in the netlist (Section 3.5). Model
means the cascade model of Section 3.3, whose cells are simulated in the same run with the
same extracted leaves.

The corners are given in the following table. The noise figure is referred to a 290 K
source at every corner.

| corner | devices | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.2 V | 27 C | typical |
| slow_hot | slow | 1.08 V | 105 C | wcs |
| slow_cold | slow | 1.08 V | -40 C | wcs |
| fast_cold | fast | 1.32 V | -40 C | bcs |
| cross_hot | slow | 1.08 V | 105 C | bcs |

Rows of the project's own also run sp64 at slow_cold and slow_hot with the supply at
1.32 V, where slow transistors have the most gate drive. Their figures are given in the
following table.

<!-- generated: supply -->
| characteristic | unit | limit | source | slow_cold, 1.32 V | slow_hot, 1.32 V |
|---|---|---|---|---|---|
| RMS amplitude error, 63 states | dB | at most 0.5 | extracted | 0.348 | 0.371 |
| RMS amplitude error, worst of 20 mismatch samples | dB | at most 0.5 | extracted | 0.379 | 0.396 |
<!-- end -->

### 3.1 Characteristics at every corner

The following table holds every row of the specification with its limit, and the figures
that the benches print beside them. The mismatch rows are the worst of 20 fixed-seed
samples at each corner. The compression row is a stretch goal of the specification and gates
nothing. A blank cell is a figure that is taken at tt only.

<!-- generated: characteristics -->
| characteristic | unit | limit | source | tt | slow_hot | slow_cold | fast_cold | cross_hot |
|---|---|---|---|---|---|---|---|---|
| reference insertion loss, worst over 10 to 18 GHz | dB |  | extracted | 5.04 | 6.21 | 5.06 | 4.36 | 6.32 |
| reference insertion loss at 14 GHz | dB |  | extracted | 4.46 | 5.61 | 4.54 | 3.84 | 5.7 |
| reference noise figure, worst over 10 to 18 GHz | dB | at most 7.5 | extracted | 4.98 | 6.96 | 4.27 | 3.64 | 7.07 |
| reference noise figure at 14 GHz | dB |  | extracted | 4.5 | 6.41 | 3.89 | 3.26 | 6.5 |
| return loss, both ports, all 64 states | dB | at least 10 | extracted | 12.4 | 12.6 | 12.2 | 12.4 | 12.5 |
| attenuation range of code 63, least over the band | dB |  | extracted | 31.4 | 31.1 | 31.1 | 31.9 | 31.7 |
| RMS amplitude error, 63 states | dB | at most 0.5 | extracted | 0.243 | 0.371 | 0.331 | 0.348 | 0.353 |
| RMS amplitude error, worst of 20 mismatch samples | dB | at most 0.5 | extracted | 0.263 | 0.389 | 0.356 | 0.376 | 0.39 |
| RMS phase error, 63 states | deg | at most 6 | extracted | 2.04 | 3.6 | 2.57 | 1.75 | 4.11 |
| RMS phase error, worst of 20 mismatch samples | deg |  | extracted | 2.09 | 3.69 | 2.66 | 1.77 | 4.18 |
| worst state error against code times 0.5 dB, 63 states | dB |  | extracted | 0.616 | 0.935 | 0.773 | 0.717 | 0.794 |
| largest step between adjacent codes | dB |  | extracted | 1.38 | 1.66 | 1.48 | 1.12 | 1.59 |
| smallest step between adjacent codes | dB |  | extracted | 0.31 | 0.28 | 0.283 | 0.305 | 0.305 |
| non-monotone code pairs | count | at most 0 | extracted | 0 | 0 | 0 | 0 | 0 |
| non-monotone code pairs | count | at most 0 | model | 0 | 0 | 0 | 0 | 0 |
| smallest step between adjacent codes | dB |  | model | 0.31 | 0.28 | 0.283 | 0.301 | 0.304 |
| settling to 0.1 dB after the 31 to 32 edge | ns | at most 30 | extracted | 8.07 | 9.21 | 12.1 | 6.79 | 6.5 |
| step from code 31 to 32 at 14 GHz | dB |  | extracted | 0.644 | 0.914 | 0.882 | 0.353 | 0.593 |
| largest output excursion after that edge | dB |  | extracted | -7.41 | -7.81 | -13.2 | -10.6 | -7.3 |
| quiescent supply current | uA | at most 1 | extracted | 0.0427 |  |  |  |  |
| held-state error of codes 21, 42, 63 | dB | at most 1 | extracted | 0.187 | 0.111 | 0.102 | 0.601 | 0.475 |
| compression at +5 dBm input, codes 0 and 63 | dB | at most 1 (stretch) | extracted | 0.133 | 0.304 | 0.112 | 0.0642 | 0.269 |
| model against transistors, reference loss at 14 GHz | dB | at most 0.3 | model | 0.00808 | 0.00706 | 0.00392 | 0.0108 | 0.0175 |
| model against transistors, insertion loss of all 64 states | dB | at most 0.05 | model | 0.0159 | 0.0151 | 0.00799 | 0.0198 | 0.0348 |
<!-- end -->

### 3.2 Bit errors

Each bit's error is its attenuation less its nominal weight, signed worst over the band
(sp64). The steps are biased rather than centred, because every resistor of the kit moves
the same way at a corner, so the shunt cells move with it while the matched cells do not.
The biases are chosen so that no carry loses its step (SKYDSA design review, Section 6).

<!-- generated: bit-errors -->
| bit | unit | source | tt | slow_hot | slow_cold | fast_cold | cross_hot |
|---|---|---|---|---|---|---|---|
| D0, 0.5 dB | dB | extracted | -0.188 | -0.219 | -0.214 | -0.155 | -0.179 |
| D1, 1 dB | dB | extracted | -0.221 | -0.318 | -0.267 | -0.131 | -0.283 |
| D2, 2 dB | dB | extracted | -0.186 | -0.388 | -0.277 | +0.133 | -0.328 |
| D3, 4 dB | dB | extracted | +0.069 | +0.127 | +0.071 | +0.088 | +0.172 |
| D4, 8 dB | dB | extracted | +0.264 | +0.295 | +0.211 | +0.290 | +0.402 |
| D5, 16 dB | dB | extracted | +0.206 | +0.264 | +0.231 | +0.227 | +0.316 |
<!-- end -->

### 3.3 Cascade model

The cascade model takes each cell's two states from block simulations of the same run and
corner and cascades them as transfer matrices. The order of the cells along the RF path
and the bit that drives each cell are read from the top netlist (spice/skydsa.sp), so a
wiring change there reaches the model. The following table gives its figures beside the
same figures of the whole transistor circuit. The two agree within 0.018 dB on reference
loss at 14 GHz, against the 0.3 dB that the specification allows, and within 0.035 dB
on the insertion loss of every one of the 64 states, against the 0.05 dB of the
project's own row. In the model each cell is switched by an ideal control voltage
through 1 kohm rather than by its driver, and its noise figure is the passive figure of
its S-parameters at the corner's temperature. The two differ by at most 0.07 dB in noise
figure, 0.004 dB in RMS amplitude error and 0.07 deg in RMS phase error.

<!-- generated: beside -->
| figure | unit | source | tt | slow_hot | slow_cold | fast_cold | cross_hot |
|---|---|---|---|---|---|---|---|
| reference noise figure, worst | dB | extracted | 4.98 | 6.96 | 4.27 | 3.64 | 7.07 |
| reference noise figure, worst | dB | model | 4.94 | 6.91 | 4.24 | 3.61 | 7.01 |
| RMS amplitude error | dB | extracted | 0.243 | 0.371 | 0.331 | 0.348 | 0.353 |
| RMS amplitude error | dB | model | 0.243 | 0.372 | 0.332 | 0.344 | 0.352 |
| RMS phase error | deg | extracted | 2.04 | 3.6 | 2.57 | 1.75 | 4.11 |
| RMS phase error | deg | model | 2.05 | 3.62 | 2.58 | 1.76 | 4.18 |
| return loss, all states | dB | extracted | 12.4 | 12.6 | 12.2 | 12.4 | 12.5 |
| return loss, all states | dB | model | 12.4 | 12.6 | 12.2 | 12.4 | 12.5 |
| reference insertion loss at 14 GHz | dB | extracted | 4.46 | 5.61 | 4.54 | 3.84 | 5.7 |
| reference insertion loss at 14 GHz | dB | model | 4.45 | 5.61 | 4.54 | 3.82 | 5.69 |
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

The leaves are signed off in their own configurations, at tt, slow_hot and fast_cold. The
rows below come from `signoff run` of each configuration on commit 06bfb0a, made outside
CI (Section 7). The reference loss of each shunt leaf across a 50 ohm line, and of each
leaf of the large cells between 50 ohm ports, is held to its share of the noise budget:
0.9 dB for the 4 dB cell's pi leaf, 1.1 dB for the 8 dB cell's, and for the 16 dB cell's
2.0 dB, 0.97 dB for each SPDT and 0.06 dB for the through arm's middle. The pad's loss
between 50 ohm ports is held to 15.5 to 17 dB. The leaves of the large cells are
extracted with their wire resistance, so each shunt leg's strap to the tie ring, the
switch fingers and the via stacks count in their rows and in every bench of the whole
circuit. Magic's network takes every contact at 17 ohm and every via cut at 9 ohm, which
the kit's resistor models expect for extracted devices. Each spiral is signed off on its own extracted netlist, and its
series inductance at 14 GHz is held within 5 % of the value that the cells were tuned on.
The spirals' figures at 14 GHz are given in the following table. Inductance, series
resistance and Q are those of the leaf_ind benches at tt in the same leaf runs, on the
spirals' own extracted netlists. The capacitances and conductances are those that
python3 -m skydsa.spiral prints for the same GDS. The oxide capacitance is that of both
ends with the silicon taken as a conductor, beside Magic's count of the same metal. The
shunt capacitance and conductance are the admittance of both ends together at 14 GHz,
with the chip's back side grounded, as the netlists take it, and floating.

| spiral | drawn shape | inductance | series resistance | Q | oxide capacitance (Magic's count) | shunt C and G, back side grounded | shunt C and G, back side floating |
|---|---|---|---|---|---|---|---|
| dsa_ind_line | w 2 um, d 14.76 um, 1.75 um leads | 25.3 pH | 0.47 ohm | 4.7 | 4.3 fF (4.9 fF) | 3.96 fF, 4.5 uS | 3.68 fF, 6.5 uS |
| dsa_ind_line2 | w 3 um, d 19.6 um, 1 um leads | 32.8 pH | 0.47 ohm | 6.1 | 5.9 fF (6.5 fF) | 5.25 fF, 7.4 uS | 4.82 fF, 10.2 uS |
| dsa_ind_trim | w 2 um, d 70 um, leads 70 um longer | 205 pH | 2.76 ohm | 6.5 | 21.3 fF (27.2 fF) | 16.9 fF, 50 uS | 15.3 fF, 55 uS |
| dsa_ind_port | w 6 um, d 93 um, 30 um leads | 216 pH | 1.41 ohm | 13.5 | 30.4 fF (33.0 fF) | 20.6 fF, 102 uS | 18.2 fF, 101 uS |
| dsa_ind_arm | w 10 um, d 105 um, leads 69 um longer, LB stepping out to 5 um from LA and turning along the line | 300 pH | 1.70 ohm | 15.5 | 57.5 fF (62.9 fF) | 35.5 fF, 209 uS | 30.3 fF, 196 uS |

Each end is its oxide capacitance in series with a silicon branch (rsa and csa) that gives
the solved admittance at 14 GHz, and the network stays within 0.1 % of the field from 10
to 18 GHz. The field is solved over the kit's stack with the passivation and air above the
metal and the silicon 280 um thick at 50 ohm cm. The octagon is taken as a ring of its
own centre-line length inside a ring tie at the drawn tie's mean distance along the turn,
and the leads and landings as the drawn pair of strips with the tie beside them. The
method's bound on the shunt admittance is 15 %. Placing the ring tie at the drawn tie's
flats instead moves it by up to 7 %, halving or doubling the tie's distance beside the
leads and landings moves it by under 2 %, and the field solver meets its known answers
(Hammerstad and Jensen's microstrip, Kirchhoff's disc and oxide over a lossy layer)
within 2 %. A floating back side lowers the shunt capacitance by 7 to 15 % and is run as
a bound of its own (Section 3.5). The substrate model of the earlier spirals gave 43 to
46 % less shunt capacitance at 14 GHz (Design failures, entry 19).

At the kit's PCell default (w 2 um, s 2.1 um, d 15.48 um, 31 um leads) the method gives
40.4 pH and 0.695 ohm at DC (0.842 ohm at 14 GHz), beside the PCell's own fixed estimate
of 33.3 pH and 577.7 mohm. The turn alone gives 22.8 pH and 0.316 ohm, and the two leads
add the rest.

The large cells are drawn as abutted leaves. Each leaf sits in its own substrate-tie
ring, and a spiral's landings meet a leaf's TopMetal1 landings at the leaf's edge, the two
rings overlapping by their insets. The following table gives the leaves of the large
cells, with their areas from the same leaf runs (signoff's area figure) and the cells' outer
sizes from tools/layout.py.

| leaf or cell | contents | area |
|---|---|---|
| dsa_pi4 | bypass, series branch, both shunt legs, gate feeds and the line's DC return | 2522 um^2 |
| dsa_pi8 | bypass, series branch around its trim spiral's landings, both shunt legs with their MIMs, gate feeds | 1594 um^2 |
| dsa_spdt16 | the two 110 um switches mirrored about C, the arms' trims and grounding switches, gate feeds | 750 um^2 |
| dsa_thru16 | the through arm's middle C, its grounding switch and DC return | 256 um^2 |
| dsa_pad16 | the pi pad, its shunt legs drawn alike about its middle | 285 um^2 |
| dsa_att4 | dsa_pi4 and two port spirals | 170 by 373 um |
| dsa_att8 | dsa_pi8, two port spirals and the trim spiral, whose leads pass between the port spirals' rings | 256 by 374 um |
| dsa_att16 | two dsa_spdt16, dsa_thru16, dsa_pad16, two port spirals and four arm spirals | 563 by 563 um |

The switches that must match are drawn by one function and placed as mirror images: the
two 110 um switches of an SPDT about its common node, the two SPDTs about the cell's
axis, the two shunt legs of each pi cell about the middle of its line, and the two legs
of the pad about its middle. The bypass and series switches' source and drain strips are
stacked to Metal5 over the half nearest their own bus, so that the two nets' stacks never
run side by side (Design failures, entry 21). The kit's DRC deck finds the three cells
clean as drawn (tools/cell_drc.sh, run outside CI on commit 06bfb0a).

The arm spirals' leads run 69 um further than the PCell draws them, past the port
spirals beside the SPDTs, and each arm's LB lead turns along the line to the middle leaf
of its arm. The PCell sets the two 10 um leads 2.1 um apart, and the kit's TM2.bR asks
5 um beside a TopMetal2 line over 5 um wide where the run outside the IND marker passes
50 um. So LB steps 2.9 um outward at 45 degrees just below the marker: the leads run
5.1 um outside it at 2.1 um and the rest at 5 um (tools/layout.py does this for any lead
pair over 5 um wide that runs past 50 um). The kit's deck does not report this rule
between the two leads, which are one polygon with the turn, so tests/test_spiral_leaves.py
holds the drawn arm to it. The spiral method solves the bent lead as part of the spiral,
with each stretch of a lead that runs beside the other solved as a pair at the space
between them and the rest as a strip on its own.

<!-- generated: leaves -->
| cell | row | unit | limit | source | least | greatest |
|---|---|---|---|---|---|---|
| dsa_shunt05 | leaf_ref_loss | dB | at most 0.1 | extracted | 0.0762 | 0.0834 |
| dsa_shunt1 | leaf_ref_loss | dB | at most 0.1 | extracted | 0.0473 | 0.0521 |
| dsa_shunt2 | leaf_ref_loss | dB | at most 0.15 | extracted | 0.0681 | 0.0739 |
| dsa_pi4 | leaf_ref_loss | dB | at most 0.9 | extracted | 0.554 | 0.868 |
| dsa_pi8 | leaf_ref_loss | dB | at most 1.1 | extracted | 0.611 | 0.956 |
| dsa_spdt16 | leaf_ref_loss | dB | at most 0.97 | extracted | 0.603 | 0.956 |
| dsa_thru16 | leaf_ref_loss | dB | at most 0.06 | extracted | 0.0205 | 0.0215 |
| dsa_pad16 | leaf_pad_loss | dB | 15.5 to 17 | extracted | 16.3 | 16.5 |
| dsa_drv | driver_skew | ps | at most 50 | extracted | 17.1 | 38.3 |
| dsa_ind_line | leaf_inductance | pH | 24 to 26.5 | extracted, own netlist | 25 | 25.4 |
| dsa_ind_line2 | leaf_inductance | pH | 31.2 to 34.4 | extracted, own netlist | 32.3 | 33.1 |
| dsa_ind_trim | leaf_inductance | pH | 194.5 to 214.9 | extracted, own netlist | 203 | 205 |
| dsa_ind_port | leaf_inductance | pH | 204.9 to 226.5 | extracted, own netlist | 214 | 217 |
| dsa_ind_arm | leaf_inductance | pH | 284.3 to 314.3 | extracted, own netlist | 298 | 302 |
<!-- end -->

### 3.5 Recorded runs outside CI

These runs are too long for CI or lie outside its corners. The coupling run, the
recorded run of the 16 dB cell with its coupling and the crossings below were made on
commit 06bfb0a, the design of Section 3. The compression
sweep and the model's mismatch run were made once on commit ce3808d, before the large
cells were drawn, with the leaves then drawn extracted, and the spiral bound run on
commit a4d5ed2. Those three have not been repeated on the drawn large cells, so their
figures describe the earlier circuit.

The mutual inductance of the spirals placed in each large cell (`make coupling`) comes
from the spiral method's filament sum over the drawn placement at 14 GHz. In the 4 and
8 dB cells every pair stays under k = 0.005. In the 16 dB cell the following pairs couple
most, and the rest stay under 0.005.

| spirals | M | k |
|---|---|---|
| through arm and pi arm, same side (xlthl and xlpil) | 6.4 pH | 0.021 |
| through arm and pi arm, opposite sides (xlthl and xlpir) | -3.9 pH | -0.013 |
| the two through-arm spirals (xlthl and xlthr) | -2.3 pH | -0.008 |
| port spiral and the through-arm spiral beside it | 1.3 pH | 0.005 |

The coupling is not in the netlist (Design failures, entry 24). A recorded run of
cell_att16 at the five corners (`make coupled_cell`), which simulates each deck once as it
is and once with the couplings put in as sensed currents and series sources that match a
K element in AC, gives the 16 dB step's error in the following table. The coupling lowers the step by 0.056 to 0.205 dB and
moves the attenuated phase by under 0.8 deg, which is more than a tenth of the RMS
amplitude error's margin, so it stands in signoff/pending.

| corner | error at 10, 14 and 18 GHz, no coupling (dB) | with coupling (dB) |
|---|---|---|
| tt | +0.283, +0.198, +0.239 | +0.222, +0.086, +0.065 |
| slow_hot | +0.199, +0.192, +0.368 | +0.130, +0.061, +0.163 |
| slow_cold | +0.215, +0.188, +0.303 | +0.150, +0.067, +0.116 |
| fast_cold | +0.406, +0.274, +0.229 | +0.350, +0.171, +0.068 |
| cross_hot | +0.369, +0.240, +0.307 | +0.301, +0.110, +0.104 |

The compression sweep (`make p1db_sweep`) drives a 14 GHz tone from -20 to +15 dBm in
codes 0 and 63. Its input P1dB is given in the following table.

| state | tt | slow_hot |
|---|---|---|
| code 0 | +10.5 dBm | +8.9 dBm |
| code 63 | +12.2 dBm | +10.0 dBm |

The crossings that CI does not run (`make crossings`) pair fast transistors with wcs
passives at -40 C and 1.32 V (fast_cold_wcs), fast transistors at 105 C and 1.08 V
(fast_hot_low), and slow transistors with bcs passives at -40 C and 1.08 V
(slow_cold_bcs). The whole circuit gives the figures in the following table (sp64, and
the model for the smallest step). Every row of the specification that these benches
judge holds at the three crossings. The 3 deg stretch row of phase error is missed at
fast_hot_low.

| figure | unit | fast_cold_wcs | fast_hot_low | slow_cold_bcs |
|---|---|---|---|---|
| return loss, all states | dB | 12.4 | 13.1 | 12.2 |
| RMS amplitude error | dB | 0.267 | 0.263 | 0.304 |
| RMS phase error | deg | 2.47 | 3.69 | 2.81 |
| smallest step (model) | dB | 0.292 | 0.310 | 0.328 |
| reference insertion loss, worst | dB | 4.28 | 5.85 | 5.15 |

On their own benches at the crossings, the 2 dB cell's attenuated phase reaches -5.20 deg
(fast_cold_wcs), every other cell stays within 3.7 deg, and the largest step error of a
cell is +0.39 dB (the 16 dB cell at slow_cold_bcs). The driver's skew stays under 47 ps
(cell_drv on the extracted 16 dB cell). The driver itself leaks 137 nA at fast_hot_low,
where no row bounds the current.

The mismatch run of the model (`make model_mismatch`) runs the model bench with 20
fixed-seed samples at slow_hot, the corner of its smallest step. The smallest step of
the worst sample is 0.290 dB, against 0.300 dB without mismatch, and no sample loses a
step, in the model or in the transistor circuit. The model's RMS amplitude error spans
0.316 to 0.350 dB over the samples. In a sample the model's cells and the whole circuit
draw their mismatch independently, so the model's states differ from the circuit's by
0.05 to 0.18 dB there, and the agreement of the 64 states is judged without mismatch. The model
command takes a sample's folder as its corner (for example `--run
build/signoff/model_mismatch/spec/model --corner slow_hot_sample_12`).

The spiral bound run (`make spiral_bounds`, on commit a4d5ed2, before the large cells were
drawn) moves the L, R or C of every spiral by the method's own error bound (5, 10 and
15 %), one quantity and one sign at a time, and then floats the chip's back side. It runs
sp64 and the model at slow_hot and fast_cold, the corners of the smallest step and of the
worst RMS amplitude error. Its figures are given in the following table, each the worse of
the two corners. Every row that these benches judge holds in all seven cases.

| case | RMS amplitude error (dB) | RMS phase error (deg) | return loss (dB) | smallest step, model (dB) |
|---|---|---|---|---|
| none | 0.323 | 1.73 | 14.2 | 0.300 |
| L +5 % | 0.351 | 1.62 | 14.2 | 0.248 |
| L -5 % | 0.333 | 1.88 | 13.8 | 0.296 |
| R +10 % | 0.320 | 1.73 | 14.3 | 0.301 |
| R -10 % | 0.326 | 1.74 | 14.1 | 0.299 |
| C +15 % | 0.349 | 1.75 | 14.1 | 0.298 |
| C -15 % | 0.339 | 1.73 | 14.3 | 0.261 |
| back side floating | 0.332 | 1.72 | 14.3 | 0.269 |

The steps are most sensitive to the spirals' inductance: 5 % more moves the RMS amplitude
error at fast_cold from 0.298 to 0.351 dB and the smallest step there from 0.317 to 0.248
dB. A floating back side moves the figures by less than the C bound does.

### 3.6 Control block

dsa_ctrl is rtl/dsa_ctrl.sv taken through the kit's stock OpenROAD flow with SCLK at
50 MHz, LE timed as a clock of its own and the slow and fast Liberty corners. Its core is
60 um square inside a die of 100.3 by 105.8 um that holds the flow's power ring. Density
is left to the chip's fill, so the density rules of the kit's deck, which the block alone
misses, are counted apart from the other rules. The following table gives its figures
from the sign-off run of Section 3, each with the project's own row that holds it. The serial
figures are of the whole circuit at tt with dsa_ctrl at transistor level, its kit cells
extracted from the kit's layout.

<!-- generated: control -->
| figure | unit | value | limit | source |
|---|---|---|---|---|
| testbench failures | count | 0 | at most 0 | RTL, Icarus |
| testbench checks | count | 7585 |  | RTL, Icarus |
| unknown output bits from RSTB on | count | 0 | at most 0 | RTL, Icarus |
| code while RSTB is low | code | 63 | at least 63, at most 63 | RTL, Icarus |
| testbench failures | count | 0 | at most 0 | routed netlist, Icarus |
| unknown output bits from RSTB on | count | 0 | at most 0 | routed netlist, Icarus |
| detailed-route violations | count | 0 | at most 0 | stock flow |
| DRC errors, density rules left out | count | 0 | at most 0 | routed GDS, kit's KLayout deck |
| density errors of the block alone | count | 9 |  | routed GDS, kit's KLayout deck |
| setup slack, slow corner | ns | 1.97 | at least 0 | OpenSTA, routed, 5 % derate |
| hold slack, slow corner | ns | 0.309 | at least 0 | OpenSTA, routed, 5 % derate |
| setup slack, fast corner | ns | 1.99 | at least 0 | OpenSTA, routed, 5 % derate |
| hold slack, fast corner | ns | 0.13 | at least 0 | OpenSTA, routed, 5 % derate |
| SCLK falling to SO, slow corner | ns | 0.742 |  | OpenSTA, routed, 5 % derate |
| SCLK falling to SO, fast corner | ns | 0.281 |  | OpenSTA, routed, 5 % derate |
| LE rising to B0 to B5, slow corner | ns | 0.84 |  | OpenSTA, routed, 5 % derate |
| LE rising to B0 to B5, fast corner | ns | 0.308 |  | OpenSTA, routed, 5 % derate |
| standard-cell area | um^2 | 924 |  | stock flow |
| standard cells | count | 60 |  | stock flow |
| settling to 0.1 dB after LE applies code 32 over code 31 | ns | 7 | at most 30 | whole circuit, extracted |
| step from code 31 to 32 | dB | 0.642 |  | whole circuit, extracted |
| step from code 31 to 63 at RSTB | dB | 16.1 |  | whole circuit, extracted |
| change of the tone while the word is shifted in | dB | 0.00133 | at most 0.1 | whole circuit, extracted |
<!-- end -->

The logic's leakage is part of the quiescent current of Section 3.1, which iq measures on
the whole circuit with dsa_ctrl at transistor level.

## 4. Typical performance curves

The curves are drawn by tools/plots.py from the CI run of commit ce3808d, before the large
cells were drawn, when the large cells were schematic estimates, and the compression
sweep from the recorded run of Section 3.5 on the same circuit. They have not been redrawn
for the drawn large cells. Section 3.1 gives the drawn circuit's figures.

![states and RMS errors](plots/states_and_errors.png)

![noise figure and return loss](plots/noise_and_match.png)

![settling at the major carry](plots/settling.png)

![compression](plots/compression.png)

The drawn leaves are shown below (tools/layout_plot.py, from the GDS that tools/layout.py
writes). Each shunt leaf and the driver sit in a p+ substrate-tie ring on VSS, with the
switch beside the tie and R_sh beside C_B. Port A leaves on a TopMetal1 landing at the
east edge. Each spiral is the kit's one-turn inductor2 inside its IND marker, its leads
ending on TopMetal2 and TopMetal1 landings at the south edge, in a tie ring that is cut
open at the north.

![drawn shunt leaves](plots/layout_shunt.png)

![drawn driver](plots/layout_driver.png)

![drawn spirals](plots/layout_spirals.png)

The leaves of the large cells and the cells as abutted leaves are shown below, the cells
without cuts and implants.

![drawn pi leaves](plots/layout_pi.png)

![drawn leaves of the 16 dB cell](plots/layout_switched.png)

![4 and 8 dB cells](plots/layout_att4_att8.png)

![16 dB cell](plots/layout_att16.png)

## 5. Application notes

### 5.1 RF connection and DC

RFIN and RFOUT are held at 0 V by the block's DC returns and spirals, so neither may carry
DC. An LNA whose output sits at a bias voltage must couple through its own series
capacitor. A 2 pF MIM (about 37 um square) adds under 0.03 dB at 10 GHz in a 50 ohm line.
No DC block is placed inside SKYDSA, because its bias resistor would set a time constant of
tens of nanoseconds on every control change.

### 5.2 Control timing and the major carry

In parallel mode with LE high a new code takes effect as soon as the pins change, and
settles to 0.1 dB within the time of Section 3.1. In serial mode, or in parallel mode with
LE pulsed, the six bits change together at the rising edge of LE, within the spread of
the bit buffers' delays (Section 3.6). At the 31 to 32 carry five bits fall while D5 rises, and the cells do not
switch at the same instant, so the output swings by several decibels for a few
nanoseconds before it settles (the excursion row of Section 3.1 and the settling curve of
Section 4). Codes should be changed between radar chirps or in a blanking interval. With
LE held high all six pins should change within a few hundred picoseconds of each other,
since pins that change far apart pass through intermediate codes. An array that changes
every channel at once shifts each channel's word in and strobes LE on all of them.

### 5.3 Placement behind the LNA

The block's noise figure equals its loss at 290 K and exceeds it when hot. Behind an LNA
of gain G, it adds (F - 1) / G to the channel's noise factor. With a 20 dB LNA of 3 dB
noise figure, the worst 7.1 dB of Section 3.1 raises the channel's noise figure by about
0.09 dB. The return loss of at least 12 dB in every state keeps the LNA's load close to
50 ohm at every code. Input compression is well above the output level of a receive LNA
(Section 3.5).

### 5.4 Die attach

The figures of Section 3 take the chip's back side as grounded through a conductive die
attach. On a non-conductive attach the back side floats, and each spiral's shunt
capacitance at 14 GHz falls by 7 to 15 % (Section 3.4). The bound run of Section 3.5
repeats sp64 and the model with the back side floating.

## 6. Limitations

- The spirals are drawn, and their figures are the project's own method's estimate, since
  no full-wave field solver is available. The method states error bounds of 5 % on L,
  10 % on R and 15 % on the shunt admittance, and the recorded run of Section 3.5 moves
  every spiral by them and floats the back side. It takes no eddy current in the
  substrate, ignores the TopVia2 arrays of the landings, and solves the octagon's
  substrate as a ring inside a ring tie at the drawn tie's mean distance.
- The wires between the six cells are not drawn yet, and neither are those between the
  spiral and the branches of the 0.5, 1 and 2 dB cells, which carry estimated wire loads.
  The inductance of the wires inside a leaf is not extracted (Magic gives R and C). The
  mutual inductance of the 16 dB cell's spirals is left out (Section 3.5).
- Magic's resistance network of the large cells' leaves lumps each contact at 17 ohm and
  holds a few nodes behind 1e9 to 1e13 ohm, so the benches that step the supplies give
  every node 1e12 ohm to ground.
- Only the spirals carry the substrate under them. Junction and MIM bottom-plate
  capacitance of the other devices goes straight to VSS, so their substrate loss is not
  included.
- Every rppd is 1.6 um long, so its two heads, which the kit's corners hold fixed, are
  14.4 to 14.5 % of its value. The corners move the rest of the resistor as far as the
  kit allows, and no trim is provided.
- The figures of Section 3 hold for the block as drawn so far. Assembling the core will
  replace the wires between the cells with drawn ones, and may move the steps and the
  match.
- dsa_ctrl is simulated at transistor level in nf, iq, the model bench and the serial
  bench. settle and func run its routed netlist in Icarus with no cell delays, behind
  bridges that take 0.5 ns from pin to bit and drive each bit line from the rail through
  2 kohm with 0.2 ns ramps. settle then reads 8.0 ns at tt, where the block at
  transistor level gave 6.9 ns (Design failures, entry 16). sp64 and p1db drive the bit lines as the
  block holds them in parallel mode. The serial bench runs at tt only, and the logic's
  timing at the other corners is the flow's.
- The layout of dsa_ctrl is the stock flow's and is not placed beside the drivers yet, so
  the wires from its bit outputs to the drivers carry no estimate beyond its own routing.
- The noise figure is from .noise with noiseless ports referred to 290 K. ngspice devices
  are silent in transient, so the settling and compression runs carry no noise.

## 7. Sign-off status

The run of Section 3 is `make signoff` on commit 06bfb0a, made outside CI on 8 cores.
Its spec check passed all 29 rows in 2590 s: every row of the specification at the five
corners with the 20-sample mismatch runs, the project's rows with slow transistors at
1.32 V, the serial rows at tt and the control block's rows, with every leaf of the RF
path extracted and the spirals by the project's own method (Section 3.1). The 3 deg
stretch row of phase error is missed at cross_hot (4.11 deg) and gates nothing. Its
faults check passed 4 of 4 in 522 s, each planted fault's copy failing the row that it
names, and skydsa ended SIGNOFF PASS. In the same run each of the fourteen leaf
configurations (the shunt leaves, the large cells' leaves, the driver and the five
spirals) ended SIGNOFF PASS, clean in DRC, matched in LVS and within its own row after
extraction. The kit's DRC deck finds the three large cells clean as abutted leaves
(tools/cell_drc.sh, outside CI on the same commit).

CI (`bash .ci/run`) last finished on commit d6163b6, in 4900 s with skydsa and every leaf
configuration at SIGNOFF PASS. That commit's arm spirals had their leads 2.1 um apart
over 71 um (Design failures, entry 29). The design of commit 06bfb0a had not been run
through CI when this was written.

`signoff run --release` was not run on this commit. The items that signoff/pending holds
are the project's own: the wires between the cells, until the core is assembled, the
mutual inductance of the 16 dB cell's spirals (Section 3.5), and the pairing with a phase
shifter, which the specification leaves to later work.
