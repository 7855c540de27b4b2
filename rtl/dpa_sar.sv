// Duty-trim successive approximation: sign, five magnitude bits, then the half unit.
`timescale 1ns / 1ps

module dpa_sar (
    input  logic       clk,     // cal_clk, 8 MHz
    input  logic       en,      // low clears everything at once
    input  logic       cmp,     // comparator: duty above 50%
    input  logic       valid,   // comparator decision made, clocks the search
    output logic       sign,    // 1: trim the duty down
    output logic [4:0] mag,
    output logic       half,
    output logic       done,
    output logic       cmp_en   // to the comparator's clock gate
);

    // ENABLE SYNCHRONISER
    // Cleared asynchronously by en low, released on the second rising edge.
    logic [1:0] sync;
    logic       run;

    always_ff @(posedge clk or negedge en)
        if (!en) sync <= 2'b00;
        else     sync <= {sync[0], 1'b1};

    assign run = sync[1];

    // SEARCH, CLOCKED BY VALID
    // A strobe without a decision gives no valid edge, so the same bit is tried again.
    // The registers are cleared by en itself, so each of them sees the
    // clearing edge even where run was already low. They hold their cleared
    // state until run rises, so a strobe already under way when en returns,
    // or a valid edge close to en's release, moves nothing.
    logic [2:0] step;           // decisions taken so far

    always_ff @(posedge valid or negedge en)
        if (!en) begin
            step <= 3'd0;
            sign <= 1'b0;
            mag  <= 5'd0;
            half <= 1'b0;
            done <= 1'b0;
        end else if (run && !done) begin
            step <= step + 3'd1;
            if (step == 3'd0) begin
                sign <= cmp;
                mag  <= 5'b10000;
            end else begin
                if (cmp != sign) mag[3'd5 - step] <= 1'b0;
                if (step == 3'd5) begin
                    half <= 1'b1;
                    done <= 1'b1;
                end else begin
                    mag[3'd4 - step] <= 1'b1;
                end
            end
        end

    // COMPARATOR CLOCK ENABLE
    // done changes while cal_clk is high; the clock gate's latch holds it until the low phase.
    assign cmp_en = run & ~done;

endmodule
