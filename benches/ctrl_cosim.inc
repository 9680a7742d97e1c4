* ----------------------------------------------------------------------------
* ctrl_cosim.inc  control block in Icarus, with its bridges
* ----------------------------------------------------------------------------
* The routed gate netlist of dsa_ctrl runs in Icarus (make ctrl compiles it
* with the kit's cell models and no cell delays), because 560 transistors of
* logic make a 14 GHz transient five times slower.
*
* Bridges, from ctrl_bridge at slow_hot:
*   inputs   threshold vdd/2, 0.5 ns from pin to bit, about the flow's LE to
*            B delay (0.31 to 0.84 ns)
*   outputs  0.2 ns ramps behind 2 kohm, between the output resistance of
*            sg13g2_buf_1 pulling up (2.6 kohm) and down (1.5 kohm)
.subckt dsa_ctrl_cosim RSTB PS SI SCLK LE D0 D1 D2 D3 D4 D5 SO B0 B1 B2 B3 B4 B5 VDD VSS

* pins to Icarus
ain    [RSTB PS SI SCLK LE D0 D1 D2 D3 D4 D5] [rstb_d ps_d si_d sclk_d le_d d0_d d1_d d2_d d3_d d4_d d5_d] pin
.model pin adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.5n fall_delay=0.5n

actrl  [rstb_d ps_d si_d sclk_d le_d d0_d d1_d d2_d d3_d d4_d d5_d] [b0_d b1_d b2_d b3_d b4_d b5_d so_d] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/dsa_ctrl_cosim.vvp"]

* Icarus to the bit lines
aout   [b0_d b1_d b2_d b3_d b4_d b5_d so_d] [b0_a b1_a b2_a b3_a b4_a b5_a so_a] bit
.model bit dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n
rb0    b0_a  B0  2k
rb1    b1_a  B1  2k
rb2    b2_a  B2  2k
rb3    b3_a  B3  2k
rb4    b4_a  B4  2k
rb5    b5_a  B5  2k
rso    so_a  SO  2k

.ends dsa_ctrl_cosim

* XSPICE would cut trtol to 1 and double the steps. The benches cap the step
* at 2 ps for the tone, which also places the bridge edges.
.options xtrtol=7
