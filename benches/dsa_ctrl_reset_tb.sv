// ----------------------------------------------------------------------------
// dsa_ctrl_reset_tb.sv  unknown outputs from reset onwards
// ----------------------------------------------------------------------------
`timescale 1ns / 10ps

module dsa_ctrl_reset_tb;

    logic       rstb;
    logic       ps;
    logic       si;
    logic       sclk;
    logic       le;
    logic [5:0] d;

    wire        so;
    wire  [5:0] b;

    dsa_ctrl dut (
        .RSTB(rstb), .PS(ps), .SI(si), .SCLK(sclk), .LE(le),
        .D0(d[0]), .D1(d[1]), .D2(d[2]), .D3(d[3]), .D4(d[4]), .D5(d[5]),
        .SO(so),
        .B0(b[0]), .B1(b[1]), .B2(b[2]), .B3(b[3]), .B4(b[4]), .B5(b[5])
    );

    // ------------------------------------------------------------------------
    // Check points
    // ------------------------------------------------------------------------
    // The outputs are sampled every nanosecond, half a nanosecond away from
    // the stimulus edges, from the first point after RSTB falls to the end.
    int         unknown_outputs = 0;
    bit         watching        = 1'b0;
    logic [5:0] reset_code;
    logic [6:0] outputs;

    initial begin
        #1.5;
        forever begin
            if (watching) begin
                outputs = {so, b};
                for (int i = 0; i < 7; i++)
                    if ($isunknown(outputs[i])) unknown_outputs++;
            end
            #1;
        end
    end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    task automatic clock_bit(input logic value);
        #5 si = value;
        #5 sclk = 1'b1;
        #5 si = 1'b0;
        #5 sclk = 1'b0;
    endtask

    task automatic pulse_le();
        #10 le = 1'b1;
        #10 le = 1'b0;
        #10;
    endtask

    initial begin
        {rstb, ps, si, sclk, le, d} = 'x;
        #1 rstb = 1'b0;
        watching = 1'b1;

        // read the code with every other input unknown
        #9 reset_code = b;

        // released in static parallel use, PS and LE high
        #10 {ps, si, sclk, le} = 4'b1001;
        d = 6'd21;
        #20 rstb = 1'b1;

        // parallel mode
        #10 d = 6'd42;
        #10 le = 1'b0;
        clock_bit(1'b1);
        clock_bit(1'b0);
        d = 6'd7;
        pulse_le();

        // serial mode
        ps = 1'b0;
        for (int i = 5; i >= 0; i--) clock_bit(i % 2);
        pulse_le();
        for (int i = 0; i < 6; i++) clock_bit(1'b1);
        pulse_le();
        #20;

        if ($isunknown(reset_code)) $display("reset_code = unknown");
        else                        $display("reset_code = %0d", reset_code);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
