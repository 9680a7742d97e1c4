// ----------------------------------------------------------------------------
// dsa_ctrl_cosim.v  control block as run in Icarus under ngspice
// ----------------------------------------------------------------------------
`timescale 1ps/1ps
module dsa_ctrl_cosim (
    input  RSTB, PS, SI, SCLK, LE, D0, D1, D2, D3, D4, D5,
    output B0, B1, B2, B3, B4, B5, SO
);

    // power-up
    // Every latch and flip-flop starts unknown in Icarus, so RSTB is asserted
    // for zero time at power-up, as the reset pin leaves the block on silicon.
    reg powered = 1'b0;
    initial #0 powered = 1'b1;

    dsa_ctrl ctrl (
        .RSTB (RSTB & powered), .PS (PS), .SI (SI), .SCLK (SCLK), .LE (LE),
        .D0 (D0), .D1 (D1), .D2 (D2), .D3 (D3), .D4 (D4), .D5 (D5),
        .SO (SO), .B0 (B0), .B1 (B1), .B2 (B2), .B3 (B3), .B4 (B4), .B5 (B5)
    );

endmodule
