# Changes from the GaAs pHEMT original

SKYDSA takes its cell types and its 0.5, 1 and 2 dB technique from He et al., "A 10–20 GHz
6-Bit High-Accuracy Digital Step Attenuator with Low Insertion Loss in 0.15 μm GaAs p-HEMT
Technology" (Micromachines, 2024). Four things change on SG13G2. Figures below are from the
signoff run named in SKYDSA datasheet, Section 3, with the small shunt leaves, the drivers
and the spirals extracted and the large cells as schematic estimates, unless another
source is named.

## 1. Gate polarity
The pHEMT switch is a depletion device, on at 0 V and off at -5 V, so the original needs the
level shifter of its Section 4.2 with a -5 V reference. The sg13_lv_nmos switch is on at
VGS = VDD and off at VGS = 0 V. A plain two-inverter buffer (dsa_drv) drives each bit from
its 1.2 V pin, and no negative rail exists. The price is headroom: an off shunt switch with
its gate at 0 V starts to conduct when its drain swings below ground, which sets input
P1dB near +10.7 dBm at tt and +9.4 dBm at slow_hot in the reference state (recorded sweep,
SKYDSA datasheet, Section 3.5).

## 2. Ron times Coff
The kit's switch gives 626 ohm·um and 0.73 fF/um at tt (Ron table), about 455 fs. The
drain and source junctions load the line with capacitance to the substrate rather than to
a neighbouring electrode. The 4, 8 and 16 dB cells are therefore short artificial lines:
a spiral on each port absorbs the node capacitance (L = Z0² C). Series switch resistance
also sets a floor on return loss, so the pi-cell bypass is 125 um wide (5.0 ohm) rather
than the 3 ohm of the first plan, and the 16 dB cell holds its two through switches apart on a
lumped line so that their reflections largely cancel (Design failures, entry 7).
The shunt cells run their switches at 7 to 10 % of the branch resistance instead of 5 %,
because the off capacitance, not Ron, sets the reference loss.

## 3. Substrate loss
The original sits on 100 um of semi-insulating GaAs with 4 um top metal. SG13G2 has a
conductive p-substrate of 50 ohm cm. The drawn shunt leaves and drivers are simulated from
their extracted layout, which carries the junctions, the MIM bottom plates and the wiring
to the substrate. The large cells carry junction areas and perimeters from the finger
geometry, estimated wire loads (cparasitic) and the MIM bottom plate at 10 % of each
capacitor. Every spiral is drawn and extracted by the project's own method, which puts
the silicon under the turn in series with its oxide capacitance. Above about 3 GHz that
silicon behaves as a lossy dielectric, so a spiral end loads its node with about a third
of its oxide capacitance at 14 GHz. The 3 um TopMetal2 turns reach Q 13 (port spiral) to
19 (arm spiral) at 14 GHz, and 5 to 6 for the small lines, well below the 4 um gold of the
original. The reference loss is 4.06 dB at tt and 5.14 dB at slow_hot (4 to 5.3 dB in
the original's measurement).

## 4. Cascade order
The order is att4, att1, att16, att2, att8, att05 from RFIN. Every shunt cell has a
matched pi or switched-path cell on at least one side, so no two shunt reflections meet
directly, and the worst return loss over 64 states is 12.6 dB. A study on the model, over
all 720 orders with the first cells of each corner (schematic cells of the first cut),
found orders that group the shunt cells at one port with 0.3 dB more step margin, but
with return loss near 9 dB. The chosen order
keeps return loss instead and recovers the step margin by biasing each cell's step on its
cascade load (Design failures, entries 2 and 9).
