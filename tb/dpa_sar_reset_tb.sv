// Reset test of the trim logic, from flops that start unknown.
`timescale 1ns / 1ps

module dpa_sar_reset_tb;

    localparam real CLK_PERIOD_NS = 125.0;
    localparam real CLK_DELAY_NS  = 5.0;     // first rising clk edge
    localparam real EN_PHASE_NS   = 25.0;    // en rises this long after a rising edge

    logic       clk = 1'b0;
    logic       en;
    logic       cmp = 1'b0;
    logic       valid = 1'b0;
    logic       sign, half, done, cmp_en;
    logic [4:0] mag;

    dpa_sar sar (.*);

    initial begin
        #(CLK_DELAY_NS);
        forever #(CLK_PERIOD_NS / 2) clk = ~clk;
    end

    // COMPARATOR STAND-IN
    // Decides 10 ns after each enabled rising edge, from a fixed pattern.
    logic [5:0] decisions = 6'b101101;
    int         strobes = 0;

    always @(posedge clk)
        if (cmp_en === 1'b1) begin
            #8 cmp = decisions[strobes % 6];
            #2 valid = 1'b1;
            strobes = strobes + 1;
        end

    always @(negedge clk) valid = 1'b0;

    // UNKNOWN OUTPUT BITS
    int unknown = 0;

    task automatic count(input string when);
        logic [8:0] outputs;
        int         bits;
        outputs = {sign, mag, half, done, cmp_en};
        bits = 0;
        for (int index = 0; index < 9; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) bits = bits + 1;
        $display("%s: %0d of 9 output bits unknown (sign %b, mag %b, half %b, done %b, cmp_en %b)",
                 when, bits, sign, mag, half, done, cmp_en);
        unknown = unknown + bits;
    endtask

    // SEQUENCE
    initial begin
        en = 1'b0;
        #(2 * CLK_PERIOD_NS);
        count("en low for 250 ns");

        @(posedge clk);
        #(EN_PHASE_NS);
        en = 1'b1;
        repeat (4) @(posedge clk);
        #(EN_PHASE_NS);
        count("four clock edges after en");

        #(6 * CLK_PERIOD_NS);
        count("ten clock edges after en");
        if (done !== 1'b1) $display("note: done is %b ten clock edges after en", done);

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
