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
and the block powers up at 31.5 dB.

Features:
- 0.5 dB step, 64 states, 31.5 dB range, no trim
- reference insertion loss of at most 5.3 dB and noise figure of at most 6.0 dB over the corners
- return loss of at least 14 dB in every state
- RMS amplitude error of at most 0.35 dB and RMS phase error of at most 2.4 deg, with mismatch, over 10 to 18 GHz
- one 1.2 V supply (1.08 to 1.32 V), -40 to 105 C, quiescent current under 0.1 uA at tt
- settling to 0.1 dB in under 13 ns after the major carry
- parallel or serial control at up to 50 MHz, latched by LE, with a daisy-chain output and 31.5 dB at reset

The figures are those of the CI run named in Section 3, and that section gives them at
every corner.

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

The serial load is shown below at tt, from the serial bench of the run of Section 3:
code 31 is held while code 32 is shifted in, LE applies it, and RSTB then applies code 63.

![serial load](plots/serial.png)

The following table gives every code with its attenuation at tt, relative to code 0
(whole circuit, drawn leaves extracted, from the run of Section 3).

<!-- generated: truth -->
| code | D5 D4 D3 D2 D1 D0 | nominal (dB) | 10 GHz | 14 GHz | 18 GHz |
|---|---|---|---|---|---|
| 0 | 0 0 0 0 0 0 | 0.0 | 0.00 | 0.00 | 0.00 |
| 1 | 0 0 0 0 0 1 | 0.5 | 0.39 | 0.39 | 0.35 |
| 2 | 0 0 0 0 1 0 | 1.0 | 0.92 | 0.95 | 0.93 |
| 3 | 0 0 0 0 1 1 | 1.5 | 1.33 | 1.32 | 1.26 |
| 4 | 0 0 0 1 0 0 | 2.0 | 1.87 | 1.88 | 1.88 |
| 5 | 0 0 0 1 0 1 | 2.5 | 2.24 | 2.26 | 2.24 |
| 6 | 0 0 0 1 1 0 | 3.0 | 2.92 | 2.92 | 2.78 |
| 7 | 0 0 0 1 1 1 | 3.5 | 3.30 | 3.28 | 3.14 |
| 8 | 0 0 1 0 0 0 | 4.0 | 3.99 | 3.99 | 3.97 |
| 9 | 0 0 1 0 0 1 | 4.5 | 4.38 | 4.37 | 4.32 |
| 10 | 0 0 1 0 1 0 | 5.0 | 4.90 | 4.92 | 4.88 |
| 11 | 0 0 1 0 1 1 | 5.5 | 5.31 | 5.29 | 5.22 |
| 12 | 0 0 1 1 0 0 | 6.0 | 5.88 | 5.87 | 5.80 |
| 13 | 0 0 1 1 0 1 | 6.5 | 6.24 | 6.24 | 6.17 |
| 14 | 0 0 1 1 1 0 | 7.0 | 6.91 | 6.89 | 6.70 |
| 15 | 0 0 1 1 1 1 | 7.5 | 7.29 | 7.25 | 7.06 |
| 16 | 0 1 0 0 0 0 | 8.0 | 8.06 | 8.05 | 8.03 |
| 17 | 0 1 0 0 0 1 | 8.5 | 8.48 | 8.45 | 8.40 |
| 18 | 0 1 0 0 1 0 | 9.0 | 8.99 | 9.00 | 8.94 |
| 19 | 0 1 0 0 1 1 | 9.5 | 9.42 | 9.40 | 9.30 |
| 20 | 0 1 0 1 0 0 | 10.0 | 9.91 | 9.90 | 9.86 |
| 21 | 0 1 0 1 0 1 | 10.5 | 10.33 | 10.29 | 10.23 |
| 22 | 0 1 0 1 1 0 | 11.0 | 10.97 | 10.93 | 10.76 |
| 23 | 0 1 0 1 1 1 | 11.5 | 11.39 | 11.33 | 11.12 |
| 24 | 0 1 1 0 0 0 | 12.0 | 12.05 | 12.04 | 12.00 |
| 25 | 0 1 1 0 0 1 | 12.5 | 12.47 | 12.44 | 12.36 |
| 26 | 0 1 1 0 1 0 | 13.0 | 12.97 | 12.98 | 12.89 |
| 27 | 0 1 1 0 1 1 | 13.5 | 13.39 | 13.37 | 13.26 |
| 28 | 0 1 1 1 0 0 | 14.0 | 13.92 | 13.88 | 13.79 |
| 29 | 0 1 1 1 0 1 | 14.5 | 14.33 | 14.28 | 14.16 |
| 30 | 0 1 1 1 1 0 | 15.0 | 14.96 | 14.90 | 14.68 |
| 31 | 0 1 1 1 1 1 | 15.5 | 15.38 | 15.30 | 15.05 |
| 32 | 1 0 0 0 0 0 | 16.0 | 16.24 | 16.29 | 16.27 |
| 33 | 1 0 0 0 0 1 | 16.5 | 16.65 | 16.67 | 16.63 |
| 34 | 1 0 0 0 1 0 | 17.0 | 17.20 | 17.22 | 17.16 |
| 35 | 1 0 0 0 1 1 | 17.5 | 17.61 | 17.60 | 17.52 |
| 36 | 1 0 0 1 0 0 | 18.0 | 18.21 | 18.19 | 18.09 |
| 37 | 1 0 0 1 0 1 | 18.5 | 18.59 | 18.56 | 18.46 |
| 38 | 1 0 0 1 1 0 | 19.0 | 19.18 | 19.12 | 18.97 |
| 39 | 1 0 0 1 1 1 | 19.5 | 19.56 | 19.50 | 19.35 |
| 40 | 1 0 1 0 0 0 | 20.0 | 20.23 | 20.28 | 20.26 |
| 41 | 1 0 1 0 0 1 | 20.5 | 20.64 | 20.66 | 20.62 |
| 42 | 1 0 1 0 1 0 | 21.0 | 21.18 | 21.19 | 21.13 |
| 43 | 1 0 1 0 1 1 | 21.5 | 21.59 | 21.57 | 21.49 |
| 44 | 1 0 1 1 0 0 | 22.0 | 22.20 | 22.18 | 22.07 |
| 45 | 1 0 1 1 0 1 | 22.5 | 22.58 | 22.55 | 22.45 |
| 46 | 1 0 1 1 1 0 | 23.0 | 23.16 | 23.09 | 22.94 |
| 47 | 1 0 1 1 1 1 | 23.5 | 23.54 | 23.47 | 23.32 |
| 48 | 1 1 0 0 0 0 | 24.0 | 24.31 | 24.34 | 24.31 |
| 49 | 1 1 0 0 0 1 | 24.5 | 24.73 | 24.74 | 24.68 |
| 50 | 1 1 0 0 1 0 | 25.0 | 25.27 | 25.27 | 25.19 |
| 51 | 1 1 0 0 1 1 | 25.5 | 25.70 | 25.67 | 25.56 |
| 52 | 1 1 0 1 0 0 | 26.0 | 26.25 | 26.20 | 26.08 |
| 53 | 1 1 0 1 0 1 | 26.5 | 26.67 | 26.60 | 26.45 |
| 54 | 1 1 0 1 1 0 | 27.0 | 27.22 | 27.14 | 26.97 |
| 55 | 1 1 0 1 1 1 | 27.5 | 27.64 | 27.53 | 27.34 |
| 56 | 1 1 1 0 0 0 | 28.0 | 28.30 | 28.33 | 28.29 |
| 57 | 1 1 1 0 0 1 | 28.5 | 28.72 | 28.72 | 28.66 |
| 58 | 1 1 1 0 1 0 | 29.0 | 29.25 | 29.25 | 29.16 |
| 59 | 1 1 1 0 1 1 | 29.5 | 29.68 | 29.64 | 29.53 |
| 60 | 1 1 1 1 0 0 | 30.0 | 30.24 | 30.19 | 30.06 |
| 61 | 1 1 1 1 0 1 | 30.5 | 30.66 | 30.59 | 30.44 |
| 62 | 1 1 1 1 1 0 | 31.0 | 31.20 | 31.11 | 30.93 |
| 63 | 1 1 1 1 1 1 | 31.5 | 31.62 | 31.50 | 31.31 |
<!-- end -->

## 3. Electrical characteristics

The tables of this section are generated by tools/results_table.py (`--fill`) from the
signoff run that .ci/run made on commit ce3808d, and are not edited by hand. Unless a
row says otherwise, each figure is the worst over 10 to 18 GHz with 50 ohm ports. In the
source column, extracted means the whole circuit with the three shunt leaves and the six
drivers extracted from their layout by Magic, and its 14 spirals (four drawn shapes) from
their own extracted netlists, which python3 -m skydsa.spiral writes from the layout
with the chip's back side grounded (Sections 3.4 and 6 give the method and its error bounds), and, where a bench carries dsa_ctrl at
transistor level, its kit cells as Magic extracts them from the kit's layout, with the
routed wire capacitance of the flow. The switches, resistors and MIM capacitors of the 4,
8 and 16 dB cells and the wires that join the leaves are schematic estimates. Model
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

### 3.1 Characteristics at every corner

The following table holds every row of the specification with its limit, and the figures
that the benches print beside them. The mismatch rows are the worst of 20 fixed-seed
samples at each corner. The compression row is a stretch goal of the specification and gates
nothing. A blank cell is a figure that is taken at tt only.

<!-- generated: characteristics -->
| characteristic | unit | limit | source | tt | slow_hot | slow_cold | fast_cold | cross_hot |
|---|---|---|---|---|---|---|---|---|
| reference insertion loss, worst over 10 to 18 GHz | dB |  | extracted | 4.03 | 5.1 | 4.06 | 3.44 | 5.21 |
| reference insertion loss at 14 GHz | dB |  | extracted | 3.7 | 4.75 | 3.78 | 3.15 | 4.83 |
| reference noise figure, worst over 10 to 18 GHz | dB | at most 7.5 | extracted | 4.07 | 5.88 | 3.46 | 2.92 | 5.99 |
| reference noise figure at 14 GHz | dB |  | extracted | 3.8 | 5.57 | 3.26 | 2.7 | 5.65 |
| return loss, both ports, all 64 states | dB | at least 10 | extracted | 14.7 | 14.7 | 14.4 | 14.2 | 14.5 |
| attenuation range of code 63, least over the band | dB |  | extracted | 31.3 | 31.1 | 31.1 | 31.7 | 31.5 |
| RMS amplitude error, 63 states | dB | at most 0.5 | extracted | 0.199 | 0.323 | 0.278 | 0.298 | 0.246 |
| RMS amplitude error, worst of 20 mismatch samples | dB | at most 0.5 | extracted | 0.237 | 0.35 | 0.301 | 0.339 | 0.292 |
| RMS phase error, 63 states | deg | at most 6 | extracted | 1.47 | 1.73 | 1.85 | 1.39 | 2.26 |
| RMS phase error, worst of 20 mismatch samples | deg |  | extracted | 1.53 | 1.88 | 1.94 | 1.43 | 2.33 |
| worst state error against code times 0.5 dB, 63 states | dB |  | extracted | 0.452 | 0.72 | 0.598 | 0.505 | 0.514 |
| largest step between adjacent codes | dB |  | extracted | 1.23 | 1.41 | 1.33 | 1.01 | 1.3 |
| smallest step between adjacent codes | dB |  | extracted | 0.332 | 0.3 | 0.306 | 0.318 | 0.341 |
| non-monotone code pairs | count | at most 0 | extracted | 0 | 0 | 0 | 0 | 0 |
| non-monotone code pairs | count | at most 0 | model | 0 | 0 | 0 | 0 | 0 |
| smallest step between adjacent codes | dB |  | model | 0.332 | 0.3 | 0.306 | 0.317 | 0.341 |
| settling to 0.1 dB after the 31 to 32 edge | ns | at most 30 | extracted | 8 | 9 | 11.9 | 6.79 | 6.5 |
| step from code 31 to 32 at 14 GHz | dB |  | extracted | 0.997 | 1.22 | 1.19 | 0.728 | 0.923 |
| largest output excursion after that edge | dB |  | extracted | -5.54 | -6.14 | -9.32 | -6.88 | -5.68 |
| quiescent supply current | uA | at most 1 | extracted | 0.0356 |  |  |  |  |
| held-state error of codes 21, 42, 63 | dB | at most 1 | extracted | 0.203 | 0.297 | 0.283 | 0.357 | 0.291 |
| compression at +5 dBm input, codes 0 and 63 | dB | at most 1 (stretch) | extracted | 0.113 | 0.253 | 0.0726 | 0.0559 | 0.264 |
| model against transistors, reference loss at 14 GHz | dB | at most 0.3 | model | 0.00887 | 0.00743 | 0.00419 | 0.0123 | 0.0184 |
| model against transistors, insertion loss of all 64 states | dB | at most 0.05 | model | 0.0162 | 0.0142 | 0.0081 | 0.0208 | 0.0308 |
<!-- end -->

### 3.2 Bit errors

Each bit's error is its attenuation less its nominal weight, signed worst over the band
(sp64). The steps are biased rather than centred, because every resistor of the kit moves
the same way at a corner, so the shunt cells move with it while the matched cells do not.
The biases are chosen so that no carry loses its step (SKYDSA design review, Section 6).

<!-- generated: bit-errors -->
| bit | unit | source | tt | slow_hot | slow_cold | fast_cold | cross_hot |
|---|---|---|---|---|---|---|---|
| D0, 0.5 dB | dB | extracted | -0.154 | -0.193 | -0.182 | -0.113 | -0.155 |
| D1, 1 dB | dB | extracted | -0.078 | -0.185 | -0.155 | +0.049 | -0.124 |
| D2, 2 dB | dB | extracted | -0.143 | -0.336 | -0.285 | +0.075 | -0.219 |
| D3, 4 dB | dB | extracted | -0.031 | +0.054 | -0.032 | +0.026 | +0.048 |
| D4, 8 dB | dB | extracted | +0.063 | +0.155 | +0.103 | +0.067 | +0.115 |
| D5, 16 dB | dB | extracted | +0.295 | +0.359 | +0.334 | +0.313 | +0.339 |
<!-- end -->

### 3.3 Cascade model

The cascade model takes each cell's two states from block simulations of the same run and
corner and cascades them as transfer matrices. The order of the cells along the RF path
and the bit that drives each cell are read from the top netlist (spice/skydsa.sp), so a
wiring change there reaches the model. The following table gives its figures beside the
same figures of the whole transistor circuit. The two agree within 0.02 dB on reference
loss at 14 GHz, against the 0.3 dB that the specification allows, and within 0.031 dB
on the insertion loss of every one of the 64 states, against the 0.05 dB of the
project's own row. In the model each cell is switched by an ideal control voltage
through 1 kohm rather than by its driver, and its noise figure is the passive figure of
its S-parameters at the corner's temperature. The two differ by at most 0.07 dB in noise
figure, 0.005 dB in RMS amplitude error and 0.06 deg in RMS phase error.

<!-- generated: beside -->
| figure | unit | source | tt | slow_hot | slow_cold | fast_cold | cross_hot |
|---|---|---|---|---|---|---|---|
| reference noise figure, worst | dB | extracted | 4.07 | 5.88 | 3.46 | 2.92 | 5.99 |
| reference noise figure, worst | dB | model | 4.04 | 5.82 | 3.43 | 2.89 | 5.92 |
| RMS amplitude error | dB | extracted | 0.199 | 0.323 | 0.278 | 0.298 | 0.246 |
| RMS amplitude error | dB | model | 0.198 | 0.323 | 0.279 | 0.294 | 0.245 |
| RMS phase error | deg | extracted | 1.47 | 1.73 | 1.85 | 1.39 | 2.26 |
| RMS phase error | deg | model | 1.48 | 1.76 | 1.86 | 1.39 | 2.32 |
| return loss, all states | dB | extracted | 14.7 | 14.7 | 14.4 | 14.2 | 14.5 |
| return loss, all states | dB | model | 14.7 | 14.7 | 14.4 | 14.2 | 14.5 |
| reference insertion loss at 14 GHz | dB | extracted | 3.7 | 4.75 | 3.78 | 3.15 | 4.83 |
| reference insertion loss at 14 GHz | dB | model | 3.69 | 4.74 | 3.77 | 3.14 | 4.81 |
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
share of the noise budget. Each spiral is signed off on its own extracted netlist, and its
series inductance at 14 GHz is held within 5 % of the value that the cells were tuned on.
The spirals' figures at 14 GHz are given in the following table. Inductance, series
resistance and Q are those of the leaf_ind benches at tt in the same CI run, on the
spirals' own extracted netlists. The capacitances and conductances are those that
python3 -m skydsa.spiral prints for the same GDS. The oxide capacitance is that of both
ends with the silicon taken as a conductor, beside Magic's count of the same metal. The
shunt capacitance and conductance are the admittance of both ends together at 14 GHz,
with the chip's back side grounded, as the netlists take it, and floating.

| spiral | drawn shape | inductance | series resistance | Q | oxide capacitance (Magic's count) | shunt C and G, back side grounded | shunt C and G, back side floating |
|---|---|---|---|---|---|---|---|
| dsa_ind_line | w 2 um, d 14.76 um, 1.75 um leads | 25.3 pH | 0.47 ohm | 4.7 | 4.3 fF (4.9 fF) | 3.96 fF, 4.5 uS | 3.68 fF, 6.5 uS |
| dsa_ind_line2 | w 3 um, d 19.6 um, 1 um leads | 32.8 pH | 0.47 ohm | 6.1 | 5.9 fF (6.5 fF) | 5.25 fF, 7.4 uS | 4.82 fF, 10.2 uS |
| dsa_ind_port | w 6 um, d 93 um, 30 um leads | 216 pH | 1.41 ohm | 13.5 | 30.4 fF (33.0 fF) | 20.6 fF, 102 uS | 18.2 fF, 101 uS |
| dsa_ind_arm | w 10 um, d 133 um, 30 um leads | 299 pH | 1.35 ohm | 19.5 | 50.2 fF (52.3 fF) | 31.0 fF, 185 uS | 26.3 fF, 174 uS |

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

<!-- generated: leaves -->
| cell | row | unit | limit | source | least | greatest |
|---|---|---|---|---|---|---|
| dsa_shunt05 | leaf_ref_loss | dB | at most 0.1 | extracted | 0.0762 | 0.0834 |
| dsa_shunt1 | leaf_ref_loss | dB | at most 0.1 | extracted | 0.0473 | 0.0521 |
| dsa_shunt2 | leaf_ref_loss | dB | at most 0.15 | extracted | 0.0757 | 0.0818 |
| dsa_drv | driver_skew | ps | at most 50 | extracted | 17.4 | 38.4 |
| dsa_ind_line | leaf_inductance | pH | 24 to 26.5 | extracted, own netlist | 25 | 25.4 |
| dsa_ind_line2 | leaf_inductance | pH | 31.2 to 34.4 | extracted, own netlist | 32.3 | 33.1 |
| dsa_ind_port | leaf_inductance | pH | 204.9 to 226.5 | extracted, own netlist | 214 | 217 |
| dsa_ind_arm | leaf_inductance | pH | 284.3 to 314.3 | extracted, own netlist | 298 | 301 |
<!-- end -->

### 3.5 Recorded runs outside CI

These runs are too long for CI or lie outside its corners. They were made once on commit
ce3808d, the commit of the CI run above, with every drawn leaf extracted as in that run,
except the spiral bound run, which names its own commit.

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
judge holds at the three crossings, the 3 deg stretch row of phase error included.

| figure | unit | fast_cold_wcs | fast_hot_low | slow_cold_bcs |
|---|---|---|---|---|
| return loss, all states | dB | 14.3 | 15.6 | 14.2 |
| RMS amplitude error | dB | 0.226 | 0.218 | 0.243 |
| RMS phase error | deg | 2.63 | 1.74 | 1.53 |
| smallest step (model) | dB | 0.320 | 0.333 | 0.349 |
| reference insertion loss, worst | dB | 3.35 | 4.78 | 4.15 |

On their own benches at the crossings, the 2 dB cell's attenuated phase reaches -4.26 deg
at 18 GHz (fast_cold_wcs), every other cell stays within 2.24 deg, and the largest step
error of a cell is +0.43 dB (the 16 dB cell at slow_cold_bcs). The driver's skew stays
under 42 ps. The driver itself leaks 69 nA at fast_hot_low, where no row bounds the
current.

The mismatch run of the model (`make model_mismatch`) runs the model bench with 20
fixed-seed samples at slow_hot, the corner of its smallest step. The smallest step of
the worst sample is 0.290 dB, against 0.300 dB without mismatch, and no sample loses a
step, in the model or in the transistor circuit. The model's RMS amplitude error spans
0.316 to 0.350 dB over the samples. In a sample the model's cells and the whole circuit
draw their mismatch independently, so the model's states differ from the circuit's by
0.05 to 0.18 dB there, and the agreement of the 64 states is judged without mismatch. The model
command takes a sample's folder as its corner (for example `--run
build/signoff/model_mismatch/spec/model --corner slow_hot_sample_12`).

The spiral bound run (`make spiral_bounds`, on commit a4d5ed2, whose circuit is that of
the CI run) moves the L, R or C of every spiral by the method's own error bound (5, 10 and
15 %), one quantity and one sign at a time, and then floats the chip's back side. It runs
sp64 and the model at slow_hot and fast_cold, the corners of the smallest step and of the
worst RMS amplitude error. Its figures are given in the following table, each the worse of
the two corners. Every row that these benches judge holds in all seven cases.

| case | RMS amplitude error (dB) | RMS phase error (deg) | return loss (dB) | smallest step, model (dB) |
|---|---|---|---|---|
| none (CI run) | 0.323 | 1.73 | 14.2 | 0.300 |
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
from the run of Section 3, each with the project's own row that holds it. The serial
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
| settling to 0.1 dB after LE applies code 32 over code 31 | ns | 6.86 | at most 30 | whole circuit, extracted |
| step from code 31 to 32 | dB | 0.996 |  | whole circuit, extracted |
| step from code 31 to 63 at RSTB | dB | 16.2 |  | whole circuit, extracted |
| change of the tone while the word is shifted in | dB | 0.000927 | at most 0.1 | whole circuit, extracted |
<!-- end -->

The logic's leakage is part of the quiescent current of Section 3.1, which iq measures on
the whole circuit with dsa_ctrl at transistor level.

## 4. Typical performance curves

The curves are drawn by tools/plots.py from the run of Section 3, except the compression
sweep, which comes from the recorded run of Section 3.5. Every curve is of the whole
circuit with the drawn leaves extracted, the spirals by the project's own method, and the
large cells as schematic estimates.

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
noise figure, the worst 6.0 dB of Section 3.1 raises the channel's noise figure by about
0.07 dB. The return loss of at least 14 dB in every state keeps the LNA's load close to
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
- The 4, 8 and 16 dB cells are not drawn yet. Their switches, resistors and MIM
  capacitors are simulated as schematics with junction areas from their finger geometry
  and estimated wire loads, and so are the wires that join the leaves of every cell.
- Only the spirals carry the substrate under them. Junction and MIM bottom-plate
  capacitance of the other devices goes straight to VSS, so their substrate loss is not
  included.
- Every rppd is 1.6 um long, so its two heads, which the kit's corners hold fixed, are
  14.4 to 14.5 % of its value. The corners move the rest of the resistor as far as the
  kit allows, and no trim is provided.
- The figures of Section 3 hold for the block as drawn so far. Drawing the large cells
  will replace their estimated wire loads with extracted ones, and may move the steps and
  the match.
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

The CI run of Section 3 (`bash .ci/run` on a fresh clone of commit ce3808d, 1509 s on 8
cores) ends SIGNOFF PASS on all nine configurations. signoff/skydsa.toml judges every row
of the specification on the whole circuit at the five corners, with the 20-sample mismatch
run, and catches its three planted circuit faults. In the same configuration it judges
the project's own rows: the transistor circuit's non-monotone count and the model's 64
states against it at every corner, the control block's testbench and reset test on the
RTL and on the routed netlist, the stock flow's route, DRC and slack at the slow and fast
corners, and the serial load at tt. It compares spice/dsa_ctrl.sp with the netlist that
the run rebuilt from the flow, and the testbench catches the planted logic fault. Each of
signoff/dsa_shunt05.toml, dsa_shunt1.toml, dsa_shunt2.toml and dsa_drv.toml finds its
drawn leaf clean in DRC, matched in LVS and within its own row after extraction, and
dsa_shunt2.toml catches the planted layout fault. Each of signoff/dsa_ind_line.toml,
dsa_ind_line2.toml, dsa_ind_port.toml and dsa_ind_arm.toml finds its spiral clean in DRC,
matched in LVS by the kit's KLayout deck, its own extracted netlist matching the schematic
with more than half of Magic's capacitance, and its inductance within its row.

`signoff run --release` was not run on this commit. The two items that signoff/pending
holds are the project's own: the layout of the 4, 8 and 16 dB cells, and the pairing with
a phase shifter, which the specification leaves to later work. The large cells are judged
as schematics in a configuration of kind models, and every figure above says so.
