// Real-number model of the duty-trim loop, with the trim logic itself in the loop.
`timescale 1ns / 1ps

// DUTY AGAINST CODE
// Straight between the measured codes, and on along the last slope to the
// half unit beyond code 31. The loop and the cal bench's check of the law at
// the transistors' final code both use this module.
module dpa_duty_law (
    input  logic       sign,
    input  logic [4:0] mag,
    input  logic       half,
    input  real        duty_code0,     // crossing duty at code 0, %
    input  real        duty_up [0:4],  // at codes +4, +8, +16, +24, +31
    input  real        duty_down [0:4],// at codes -4, -8, -16, -24, -31
    output real        duty
);

    function automatic real knot_code(input integer knot);
        case (knot)
            0:       knot_code = 0.0;
            1:       knot_code = 4.0;
            2:       knot_code = 8.0;
            3:       knot_code = 16.0;
            4:       knot_code = 24.0;
            default: knot_code = 31.0;
        endcase
    endfunction

    real magnitude, curve [0:5];
    integer segment;

    always @* begin
        magnitude = real'(mag) + (half ? 0.5 : 0.0);
        curve[0] = duty_code0;
        for (int knot = 1; knot < 6; knot++)
            curve[knot] = sign ? duty_down[knot - 1] : duty_up[knot - 1];
        segment = 0;
        for (int knot = 1; knot < 5; knot++)
            if (magnitude > knot_code(knot)) segment = knot;
        duty = curve[segment] + (magnitude - knot_code(segment))
               * (curve[segment + 1] - curve[segment]) / (knot_code(segment + 1) - knot_code(segment));
    end

endmodule


// ANALOG PART OF THE LOOP
// Duty at sw against the trim code, the detector's two filters, the
// comparator with its clock gate, and the output power. Every figure in
// percent of duty comes from block runs at the corner being modelled.
module dpa_model_analog #(
    parameter real TAU_NS    = 11.0,   // each pole of the detector filters
    parameter real DECIDE_NS = 10.0,   // strobe to a settled decision
    parameter real LEAD_NS   = 2.0     // decision settled ahead of valid
) (
    input  logic       cal_clk,
    input  logic       en,
    input  logic       cmp_en,
    input  logic       done,
    input  logic       sign,
    input  logic [4:0] mag,
    input  logic       half,
    input  real        duty_code0,     // crossing duty at code 0, %
    input  real        duty_up [0:4],  // at codes +4, +8, +16, +24, +31
    input  real        duty_down [0:4],// at codes -4, -8, -16, -24, -31
    input  real        offset,         // detector offset against an ideal square wave, %
    input  real        gap,            // crossing duty less average duty of sw, %
    input  real        pout_code0,     // output power at code 0, dBm
    output logic       cmp,
    output logic       valid,
    output real        duty,
    output real        flip,
    output real        pout
);

    localparam real PI = 3.14159265358979;

    // DUTY, FLIP POINT AND POWER
    dpa_duty_law law (
        .sign      (sign),
        .mag       (mag),
        .half      (half),
        .duty_code0(duty_code0),
        .duty_up   (duty_up),
        .duty_down (duty_down),
        .duty      (duty)
    );

    always @* begin
        flip = 50.0 + offset + gap;
        pout = pout_code0 + 20.0 * $log10($sin(PI * duty / 100.0) / $sin(PI * duty_code0 / 100.0));
    end

    // DETECTOR FILTERS
    // Two poles on each side. With en low or after done both sides are
    // clamped to ground, so they start from zero on every enable.
    logic det_en;
    real  sw_pole1 = 0.0, sw_pole2 = 0.0, ref_pole1 = 0.0, ref_pole2 = 0.0;
    real  sw_in, ref_in;

    assign det_en = en & ~done;

    always #1 begin
        sw_in  = det_en ? duty - gap : 0.0;
        ref_in = det_en ? 50.0 + offset : 0.0;
        sw_pole1  = sw_pole1 + (sw_in - sw_pole1) / TAU_NS;
        sw_pole2  = sw_pole2 + (sw_pole1 - sw_pole2) / TAU_NS;
        ref_pole1 = ref_pole1 + (ref_in - ref_pole1) / TAU_NS;
        ref_pole2 = ref_pole2 + (ref_pole1 - ref_pole2) / TAU_NS;
    end

    // COMPARATOR CLOCK GATE
    // The kit's gate latches its enable while cal_clk is low.
    logic gate_enable = 1'b0;
    logic cmp_clk;

    always_latch
        if (!cal_clk) gate_enable = cmp_en;

    assign cmp_clk = cal_clk & gate_enable;

    // COMPARATOR
    // out high means duty above the flip point. The SR latch holds the
    // decision; valid falls with the strobe.
    initial begin
        cmp   = 1'b0;
        valid = 1'b0;
    end

    always @(posedge cmp_clk) begin
        #(DECIDE_NS - LEAD_NS) cmp = sw_pole2 > ref_pole2;
        #(LEAD_NS) if (cmp_clk) valid = 1'b1;
    end

    always @(negedge cmp_clk) valid = 1'b0;

endmodule


// WHOLE LOOP
// The chip-level model: dpa_sar from rtl/ around the analog part.
module dpa_model #(
    parameter real DECIDE_NS = 10.0    // comparator, strobe to decision
) (
    input  logic       cal_clk,
    input  logic       en,
    input  real        duty_code0,
    input  real        duty_up [0:4],
    input  real        duty_down [0:4],
    input  real        offset,
    input  real        gap,
    input  real        pout_code0,
    output logic       done,
    output logic       sign,
    output logic [4:0] mag,
    output logic       half,
    output real        duty,
    output real        pout
);

    logic cmp, valid, cmp_en;
    real  flip;

    dpa_sar sar (
        .clk   (cal_clk),
        .en    (en),
        .cmp   (cmp),
        .valid (valid),
        .sign  (sign),
        .mag   (mag),
        .half  (half),
        .done  (done),
        .cmp_en(cmp_en)
    );

    dpa_model_analog #(.DECIDE_NS(DECIDE_NS)) analog (
        .cal_clk   (cal_clk),
        .en        (en),
        .cmp_en    (cmp_en),
        .done      (done),
        .sign      (sign),
        .mag       (mag),
        .half      (half),
        .duty_code0(duty_code0),
        .duty_up   (duty_up),
        .duty_down (duty_down),
        .offset    (offset),
        .gap       (gap),
        .pout_code0(pout_code0),
        .cmp       (cmp),
        .valid     (valid),
        .duty      (duty),
        .flip      (flip),
        .pout      (pout)
    );

endmodule
