// ----------------------------------------------------------------------------
// dsa_ctrl.sv  serial and parallel control of the six bits
// ----------------------------------------------------------------------------
module dsa_ctrl #(
    parameter logic [5:0] RESET_CODE = 6'd63
) (
    input  logic RSTB,
    input  logic PS,
    input  logic SI,
    input  logic SCLK,
    input  logic LE,
    input  logic D0,
    input  logic D1,
    input  logic D2,
    input  logic D3,
    input  logic D4,
    input  logic D5,
    output logic SO,
    output logic B0,
    output logic B1,
    output logic B2,
    output logic B3,
    output logic B4,
    output logic B5
);

    logic [5:0] shift;
    logic [5:0] word;
    logic [5:0] code;
    logic       serial;

    // shift register, most significant bit first
    always_ff @(posedge SCLK or negedge RSTB)
        if (!RSTB) shift <= '0;
        else       shift <= {shift[4:0], SI};

    // daisy chain
    // SO is launched on the falling edge, so the next channel samples it half a
    // period later whatever the SCLK skew between channels.
    always_ff @(negedge SCLK or negedge RSTB)
        if (!RSTB) SO <= 1'b0;
        else       SO <= shift[5];

    // mode
    // Transparent while LE is low and closed while it is high, so a PS change
    // reaches the bits only through the next LE pulse and the select is settled
    // before the code latch opens.
    always_latch
        if (!RSTB)    serial = 1'b0;
        else if (!LE) serial = !PS;

    assign word = serial ? shift : {D5, D4, D3, D2, D1, D0};

    // applied code
    // Transparent while LE is high. SCLK is held while LE is high, so in serial
    // mode this loads the shifted word on the rising edge of LE.
    always_latch
        if (!RSTB)   code = RESET_CODE;
        else if (LE) code = word;

    assign {B5, B4, B3, B2, B1, B0} = code;

endmodule
