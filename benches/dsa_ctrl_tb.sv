// ----------------------------------------------------------------------------
// dsa_ctrl_tb.sv  reference-model testbench of the control block
// ----------------------------------------------------------------------------
`timescale 1ns / 10ps

// ----------------------------------------------------------------------------
// Reference model
// ----------------------------------------------------------------------------
// Reset leaves the shifted bits undefined, so the model holds them unknown
// until six new bits have come in, and the checks skip every unknown bit.
module dsa_ctrl_model (
    input  logic       rstb,
    input  logic       ps,
    input  logic       si,
    input  logic       sclk,
    input  logic       le,
    input  logic [5:0] d,
    output logic       so,
    output logic [5:0] b
);

    logic [5:0] received;
    logic [5:0] applied;
    logic       parallel;

    // reset
    always begin
        wait (rstb !== 1'b1);
        if (rstb === 1'b0) begin
            applied  = 6'd63;
            so       = 1'b0;
            parallel = 1'b1;
        end else begin
            applied  = 'x;
            so       = 1'bx;
            parallel = 1'bx;
        end
        received = 'x;
        @(rstb);
    end

    // serial input
    always @(posedge sclk)
        if (rstb === 1'b1) received = {received[4:0], si};

    always @(negedge sclk)
        if (rstb === 1'b1) so = received[5];

    // mode and serial load
    always @(posedge le)
        if (rstb === 1'b1) begin
            parallel = ps;
            case (ps)
                1'b0:    applied = received;
                1'b1:    ;
                default: applied = 'x;
            endcase
        end

    // parallel hold
    always @(negedge le)
        if (rstb === 1'b1 && parallel === 1'b1) applied = d;

    assign b = (rstb === 1'b1 && le === 1'b1 && parallel === 1'b1) ? d : applied;

endmodule

module dsa_ctrl_tb;

    // ------------------------------------------------------------------------
    // Datasheet timing, ns
    // ------------------------------------------------------------------------
    localparam real PERIOD       = 20.0;
    localparam real HALF         = 10.0;
    localparam real SI_SETUP     =  2.0;
    localparam real SI_HOLD      =  2.0;
    localparam real LE_DELAY     = 10.0;
    localparam real LE_WIDTH     = 10.0;
    localparam real LE_GAP       = 10.0;
    localparam real PS_SETUP     =  5.0;
    localparam real PS_HOLD      =  5.0;
    localparam real D_SETUP      =  5.0;
    localparam real D_HOLD       =  5.0;
    localparam real RSTB_WIDTH   = 20.0;
    localparam real RSTB_RECOVER = 10.0;
    localparam real SLACK        =  0.001;

    localparam int  RANDOM_WORDS = 300;
    localparam int  REPORT_LIMIT = 20;

    // ------------------------------------------------------------------------
    // Pins, blocks and models
    // ------------------------------------------------------------------------
    logic       rstb;
    logic       ps;
    logic       si;
    logic       sclk;
    logic       le;
    logic [5:0] d;

    wire        so_near;
    wire        so_far;
    wire  [5:0] b_near;
    wire  [5:0] b_far;
    wire        model_so_near;
    wire        model_so_far;
    wire  [5:0] model_b_near;
    wire  [5:0] model_b_far;

    // daisy chain, the far block's SI on the near block's SO
    dsa_ctrl near (
        .RSTB(rstb), .PS(ps), .SI(si), .SCLK(sclk), .LE(le),
        .D0(d[0]), .D1(d[1]), .D2(d[2]), .D3(d[3]), .D4(d[4]), .D5(d[5]),
        .SO(so_near),
        .B0(b_near[0]), .B1(b_near[1]), .B2(b_near[2]),
        .B3(b_near[3]), .B4(b_near[4]), .B5(b_near[5])
    );

    dsa_ctrl far (
        .RSTB(rstb), .PS(ps), .SI(so_near), .SCLK(sclk), .LE(le),
        .D0(d[0]), .D1(d[1]), .D2(d[2]), .D3(d[3]), .D4(d[4]), .D5(d[5]),
        .SO(so_far),
        .B0(b_far[0]), .B1(b_far[1]), .B2(b_far[2]),
        .B3(b_far[3]), .B4(b_far[4]), .B5(b_far[5])
    );

    dsa_ctrl_model near_model (
        .rstb(rstb), .ps(ps), .si(si), .sclk(sclk), .le(le), .d(d),
        .so(model_so_near), .b(model_b_near)
    );

    dsa_ctrl_model far_model (
        .rstb(rstb), .ps(ps), .si(model_so_near), .sclk(sclk), .le(le), .d(d),
        .so(model_so_far), .b(model_b_far)
    );

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    int    checks   = 0;
    int    failures = 0;
    int    reported = 0;
    string case_name;

    task automatic report(input string message);
        failures++;
        if (reported < REPORT_LIMIT) $display("%0.2f ns  %s: %s", $realtime, case_name, message);
        reported++;
    endtask

    // one block's SO and B5..B0, skipping the bits that are expected unknown
    task automatic compare(input string block, input logic [6:0] got, input logic [6:0] expected);
        bit wrong = 1'b0;
        checks++;
        for (int i = 0; i < 7; i++)
            if (expected[i] !== 1'bx && got[i] !== expected[i]) wrong = 1'b1;
        if (wrong) report($sformatf("%s SO,B5..B0 = %b, expected %b", block, got, expected));
    endtask

    task automatic check();
        compare("near", {so_near, b_near}, {model_so_near, model_b_near});
        compare("far",  {so_far,  b_far},  {model_so_far,  model_b_far});
    endtask

    // the applied codes against the words that were sent, beside the model
    task automatic expect_code(input logic [5:0] near_word, input logic [5:0] far_word);
        compare("near code", {1'bx, b_near}, {1'bx, near_word});
        compare("far code",  {1'bx, b_far},  {1'bx, far_word});
    endtask

    // ------------------------------------------------------------------------
    // Stimulus timing
    // ------------------------------------------------------------------------
    // Every edge is placed at the earliest time that the timing in use allows.
    // SI is driven unknown outside its setup and hold window, and so are PS
    // and D with the limits in use, so a sample taken at the wrong time shows.
    real si_setup;
    real si_hold;
    real le_delay;
    real le_width;
    real le_gap;
    real ps_setup;
    real ps_hold;
    real d_setup;
    real d_hold;
    bit  strict;

    real last_rise    = -1.0e6;
    real last_le_fall = -1.0e6;
    real last_release = -1.0e6;

    logic [11:0] history;

    task automatic use_margins();
        si_setup = 5.0;  si_hold  = 5.0;
        le_delay = 15.0; le_width = 20.0; le_gap = 15.0;
        ps_setup = 10.0; ps_hold  = 10.0;
        d_setup  = 10.0; d_hold   = 10.0;
        strict   = 1'b0;
    endtask

    task automatic use_limits();
        si_setup = SI_SETUP; si_hold  = SI_HOLD;
        le_delay = LE_DELAY; le_width = LE_WIDTH; le_gap = LE_GAP;
        ps_setup = PS_SETUP; ps_hold  = PS_HOLD;
        d_setup  = D_SETUP;  d_hold   = D_HOLD;
        strict   = 1'b1;
    endtask

    function automatic real latest(input real a, input real b);
        return a > b ? a : b;
    endfunction

    task automatic wait_until(input real moment);
        if (moment > $realtime) #(moment - $realtime);
    endtask

    // ------------------------------------------------------------------------
    // Pin operations
    // ------------------------------------------------------------------------
    task automatic reset_pulse();
        rstb = 1'b0;
        history = 'x;
        #1 check();
        compare("near reset", {so_near, b_near}, 7'b0111111);
        compare("far reset",  {so_far,  b_far},  7'b0111111);
        #(RSTB_WIDTH - 1.0) rstb = 1'b1;
        last_release = $realtime;
        #1 check();
    endtask

    // one SCLK period, SO checked before the rising edge
    task automatic clock_bit(input logic value);
        real rise;
        rise = latest(last_rise + PERIOD, last_le_fall + le_gap);
        rise = latest(rise, last_release + RSTB_RECOVER);
        rise = latest(rise, $realtime + si_setup);
        wait_until(rise - si_setup);
        check();
        si = value;
        #(si_setup) sclk = 1'b1;
        last_rise = $realtime;
        history = {history[10:0], value};
        si   <= #(si_hold) 1'bx;
        sclk <= #(HALF) 1'b0;
    endtask

    // most significant bit first
    task automatic shift_in(input logic [11:0] bits, input int count);
        for (int i = count - 1; i >= 0; i--) clock_bit(bits[i]);
    endtask

    // PS selects the mode, and D carries the word that a parallel pulse holds
    task automatic pulse_le(input logic mode, input logic [5:0] word);
        real rise;
        rise = latest(last_rise + le_delay, last_release + RSTB_RECOVER);
        rise = latest(rise, $realtime + ps_setup);
        wait_until(rise - ps_setup);
        ps = mode;
        if (!strict) d = word;
        #(ps_setup) le = 1'b1;
        if (strict) ps <= #(ps_hold) 1'bx;

        wait_until(rise + le_width - d_setup);
        if (mode) d = word;
        #(d_setup - 1.0) check();
        #1 le = 1'b0;
        last_le_fall = $realtime;

        #(d_hold) d = strict ? 6'bx : ~word;
        #1 check();
    endtask

    task automatic serial_load(input logic [11:0] bits, input int count);
        shift_in(bits, count);
        pulse_le(1'b0, ~bits[5:0]);
        expect_code(history[5:0], history[11:6]);
    endtask

    task automatic parallel_load(input logic [5:0] word);
        pulse_le(1'b1, word);
        expect_code(word, word);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    // PS and LE high from reset, so the code follows D with no LE edge
    task automatic static_parallel();
        case_name = "static parallel";
        ps = 1'b1;
        le = 1'b1;
        d  = 6'd0;
        reset_pulse();
        for (int i = 0; i < 4; i++) begin
            #10 d = 6'd21 * i;
            #10 check();
            expect_code(6'd21 * i, 6'd21 * i);
        end
        #10 le = 1'b0;
        last_le_fall = $realtime;
        #10 d = 6'd5;
        #1 check();
        expect_code(6'd63, 6'd63);
    endtask

    task automatic directed_words();
        logic [35:0] words = {6'd0, 6'd63, 6'd21, 6'd42, 6'd31, 6'd32};
        logic [5:0]  word;
        case_name = "directed words";
        for (int i = 5; i >= 0; i--) begin
            word = words[6 * i +: 6];
            serial_load({~word, word}, 12);
        end
        for (int i = 5; i >= 0; i--) parallel_load(words[6 * i +: 6]);

        case_name = "one-hot words";
        for (int i = 0; i < 6; i++) serial_load({6'd0, 6'd1 << i}, 12);
        for (int i = 0; i < 6; i++) parallel_load(6'd1 << i);

        case_name = "walking zero words";
        for (int i = 0; i < 6; i++) serial_load({6'd63, ~(6'd1 << i)}, 12);
        for (int i = 0; i < 6; i++) parallel_load(~(6'd1 << i));

        case_name = "thermometer words";
        for (int i = 0; i <= 6; i++) serial_load((12'd1 << i) - 12'd1, 6);
        for (int i = 0; i <= 6; i++) parallel_load((6'd1 << i) - 6'd1);
    endtask

    task automatic random_words();
        int          seed = 20251;
        logic [31:0] draw;
        case_name = "random words";
        for (int i = 0; i < RANDOM_WORDS; i++) begin
            draw = $random(seed);
            case (draw[13:12])
                2'd0:    parallel_load(draw[5:0]);
                2'd1:    serial_load(draw[11:0], 6);
                default: serial_load(draw[11:0], 12);
            endcase
        end
    endtask

    // a PS change reaches the code only through an LE pulse
    task automatic parallel_to_serial();
        case_name = "parallel to serial";
        parallel_load(6'd21);
        #20 ps = 1'b0;
        shift_in(12'b110011_000111, 12);
        #20 check();
        expect_code(6'd21, 6'd21);
        pulse_le(1'b0, 6'd42);
        expect_code(6'b000111, 6'b110011);
    endtask

    task automatic serial_to_parallel();
        case_name = "serial to parallel";
        serial_load(12'b101101_010010, 12);
        #20 ps = 1'b1;
        d = 6'd42;
        #20 check();
        shift_in(12'b111000_001110, 6);
        #20 check();
        expect_code(6'b010010, 6'b101101);
        parallel_load(6'd13);
    endtask

    // PS falls while LE is high, and the code keeps following D
    task automatic ps_change_with_le_high();
        case_name = "PS change with LE high";
        wait_until(latest(last_rise + le_delay, $realtime + ps_setup));
        ps = 1'b1;
        d  = 6'd7;
        #(ps_setup) le = 1'b1;
        #20 ps = 1'b0;
        #10 d = 6'd56;
        #10 check();
        expect_code(6'd56, 6'd56);
        le = 1'b0;
        last_le_fall = $realtime;
        #(d_hold) d = 6'd9;
        #1 check();
        expect_code(6'd56, 6'd56);
    endtask

    // every window at its limit, back to back
    task automatic window_limits();
        case_name = "window limits";
        use_limits();
        serial_load(12'b100110_011001, 12);
        serial_load(12'b011001_100110, 12);
        parallel_load(6'd45);
        parallel_load(6'd18);
        serial_load(12'b111100_000011, 12);
        parallel_load(6'd60);
        serial_load(12'b010101_101010, 6);
        use_margins();
        ps = 1'b0;
        d  = 6'd0;
    endtask

    // RSTB low with three bits shifted
    task automatic reset_in_serial_word();
        case_name = "reset in serial word";
        serial_load(12'b001011_110100, 12);
        shift_in(12'b101, 3);
        reset_pulse();
        serial_load(12'b011110_100001, 12);
    endtask

    // RSTB low while LE is high in parallel mode, PS falling with it
    task automatic reset_in_parallel_word();
        case_name = "reset in parallel word";
        parallel_load(6'd42);
        wait_until(latest(last_rise + le_delay, $realtime + ps_setup));
        ps = 1'b1;
        d  = 6'd21;
        #(ps_setup) le = 1'b1;
        #10 check();
        expect_code(6'd21, 6'd21);
        #5 ps = 1'b0;
        reset_pulse();
        expect_code(6'd21, 6'd21);
        #9 d = 6'd13;
        #10 check();
        expect_code(6'd13, 6'd13);
        le = 1'b0;
        last_le_fall = $realtime;
        #(d_hold) d = 6'd50;
        #1 check();
        expect_code(6'd13, 6'd13);
        serial_load(12'b000001_100000, 12);
    endtask

    // twelve bits through both blocks
    task automatic daisy_chain();
        case_name = "daisy chain";
        serial_load(12'b111111_000000, 12);
        serial_load(12'b000000_111111, 12);
        serial_load(12'b101010_010101, 12);
        serial_load(12'b100000_000001, 12);
    endtask

    // ------------------------------------------------------------------------
    // Stimulus timing monitor
    // ------------------------------------------------------------------------
    // Any stimulus that breaks the datasheet timing counts as a failure, and
    // every rule must have been met at exactly its limit by the end.
    localparam int RULES = 13;

    string rule_name [RULES];
    real   rule_limit [RULES];
    real   closest [RULES];

    real sclk_rose  = -1.0e6;
    real le_rose    = -1.0e6;
    real le_fell    = -1.0e6;
    real rstb_fell  = -1.0e6;
    real rstb_rose  = -1.0e6;
    real si_changed = -1.0e6;
    real ps_changed = -1.0e6;
    real d_changed  = -1.0e6;

    initial begin
        rule_name[0]  = "SI setup";         rule_limit[0]  = SI_SETUP;
        rule_name[1]  = "SI hold";          rule_limit[1]  = SI_HOLD;
        rule_name[2]  = "SCLK period";      rule_limit[2]  = PERIOD;
        rule_name[3]  = "SCLK high";        rule_limit[3]  = HALF;
        rule_name[4]  = "LE delay";         rule_limit[4]  = LE_DELAY;
        rule_name[5]  = "LE width";         rule_limit[5]  = LE_WIDTH;
        rule_name[6]  = "LE to SCLK";       rule_limit[6]  = LE_GAP;
        rule_name[7]  = "PS setup";         rule_limit[7]  = PS_SETUP;
        rule_name[8]  = "PS hold";          rule_limit[8]  = PS_HOLD;
        rule_name[9]  = "D setup";          rule_limit[9]  = D_SETUP;
        rule_name[10] = "D hold";           rule_limit[10] = D_HOLD;
        rule_name[11] = "RSTB width";       rule_limit[11] = RSTB_WIDTH;
        rule_name[12] = "RSTB recovery";    rule_limit[12] = RSTB_RECOVER;
        foreach (closest[i]) closest[i] = 1.0e9;
    end

    task automatic rule(input int index, input real interval);
        if (interval < closest[index]) closest[index] = interval;
        if (interval < rule_limit[index] - SLACK)
            report($sformatf("stimulus breaks %s, %0.2f ns", rule_name[index], interval));
    endtask

    always @(posedge sclk)
        if (rstb === 1'b1) begin
            rule(0, $realtime - si_changed);
            rule(2, $realtime - sclk_rose);
            rule(6, $realtime - le_fell);
            rule(12, $realtime - rstb_rose);
            if (le !== 1'b0) report("stimulus breaks SCLK held while LE is high");
            sclk_rose = $realtime;
        end

    // an SCLK fall at the same time as the LE rise is allowed
    always @(negedge sclk)
        if (rstb === 1'b1) begin
            rule(3, $realtime - sclk_rose);
            if (le !== 1'b0 && $realtime > le_rose + SLACK)
                report("stimulus breaks SCLK held while LE is high");
        end

    always @(si)
        if (rstb === 1'b1) begin
            rule(1, $realtime - sclk_rose);
            si_changed = $realtime;
        end

    always @(posedge le)
        if (rstb === 1'b1) begin
            rule(4, $realtime - sclk_rose);
            rule(7, $realtime - ps_changed);
            rule(12, $realtime - rstb_rose);
            le_rose = $realtime;
        end

    always @(negedge le)
        if (rstb === 1'b1) begin
            rule(5, $realtime - le_rose);
            if (near_model.parallel === 1'b1) rule(9, $realtime - d_changed);
            le_fell = $realtime;
        end

    always @(ps) begin
        if (rstb === 1'b1) rule(8, $realtime - le_rose);
        ps_changed = $realtime;
    end

    always @(d) begin
        if (rstb === 1'b1 && le === 1'b0 && near_model.parallel === 1'b1) rule(10, $realtime - le_fell);
        d_changed = $realtime;
    end

    always @(negedge rstb) rstb_fell = $realtime;

    always @(posedge rstb) begin
        rule(11, $realtime - rstb_fell);
        rstb_rose = $realtime;
    end

    task automatic limits_reached();
        case_name = "limit coverage";
        for (int i = 0; i < RULES; i++) begin
            checks++;
            if (closest[i] > rule_limit[i] + SLACK)
                report($sformatf("%s never at its limit, closest %0.2f ns", rule_name[i], closest[i]));
        end
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------
    initial begin
        rstb = 1'bx;
        ps   = 1'b1;
        si   = 1'bx;
        sclk = 1'b0;
        le   = 1'b1;
        d    = 6'd0;
        use_margins();
        #1;

        static_parallel();
        directed_words();
        parallel_to_serial();
        serial_to_parallel();
        ps_change_with_le_high();
        random_words();
        window_limits();
        reset_in_serial_word();
        reset_in_parallel_word();
        daisy_chain();
        #50 check();
        limits_reached();

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
