// Runs the loop model once for each parameter set of a file and prints where each calibration ends.
`timescale 1ns / 1ps

module dpa_model_run;

    localparam real CLK_PERIOD_NS = 125.0;
    localparam real CLK_DELAY_NS  = 5.0;     // first cal_clk edge, as in the cal bench
    localparam real EN_AT_NS      = 30.0;
    localparam real RUN_NS        = 1090.0;  // from en to the end of the cal bench
    localparam real OFF_NS        = 400.0;   // en low between two sets

    // en starts high so that its first fall applies the asynchronous clears,
    // which an event-driven simulator does only on an edge.
    logic       cal_clk = 1'b0;
    logic       en = 1'b1;
    logic       done, sign, half;
    logic [4:0] mag;
    real        duty_code0, offset, gap, pout_code0;
    real        duty_up [0:4], duty_down [0:4];
    real        duty, pout;

    dpa_model loop (.*);

    // The same law at a code given with each set, for comparison with the
    // transistors' duty at their own final code.
    logic       law_sign, law_half;
    logic [4:0] law_mag;
    real        law_code, law_duty;
    integer     law_units;

    dpa_duty_law law (
        .sign      (law_sign),
        .mag       (law_mag),
        .half      (law_half),
        .duty_code0(duty_code0),
        .duty_up   (duty_up),
        .duty_down (duty_down),
        .duty      (law_duty)
    );

    initial begin
        #(CLK_DELAY_NS);
        forever #(CLK_PERIOD_NS / 2) cal_clk = ~cal_clk;
    end

    // PARAMETER SETS
    // One line each: duty at code 0, at +4 +8 +16 +24 +31, at -4 -8 -16 -24
    // -31, then offset, gap, output power at code 0 and the code at which
    // the law is printed (whole or half units, -31.5 to 31.5).
    string  path;
    integer file, count, sets;
    real    done_at, code;

    initial begin
        if (!$value$plusargs("params=%s", path)) begin
            $display("error: no +params=FILE");
            $fatal(1);
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("error: cannot open %s", path);
            $fatal(1);
        end
        sets = 0;
        while (!$feof(file)) begin
            count = $fscanf(file, "%f %f %f %f %f %f %f %f %f %f %f %f %f %f %f\n", duty_code0,
                            duty_up[0], duty_up[1], duty_up[2], duty_up[3], duty_up[4],
                            duty_down[0], duty_down[1], duty_down[2], duty_down[3], duty_down[4],
                            offset, gap, pout_code0, law_code);
            if (count == 15) begin
                set_law_code(sets + 1);
                run_one();
                sets = sets + 1;
            end else if (count > 0 || !$feof(file)) begin
                $display("error: line %0d of %s holds %0d of 15 numbers", sets + 1, path, count);
                $fatal(1);
            end
        end
        $fclose(file);
        if (sets == 0) begin
            $display("error: %s holds no parameter set", path);
            $fatal(1);
        end
        $finish;
    end

    // CODE FOR THE LAW
    task automatic set_law_code(input integer line);
        law_units = $rtoi(2.0 * (law_code < 0.0 ? -law_code : law_code) + 0.5);
        if (law_units > 63 || (law_code < 0.0 ? -law_code : law_code) != 0.5 * law_units) begin
            $display("error: line %0d of %s asks for the law at code %0.4f", line, path, law_code);
            $fatal(1);
        end
        law_sign = law_code < 0.0;
        law_mag  = law_units[5:1];
        law_half = law_units[0];
    endtask

    // ONE CALIBRATION
    task automatic run_one;
        real start;
        begin
            en = 1'b0;
            #(OFF_NS);
            @(negedge cal_clk);
            #(EN_AT_NS - CLK_DELAY_NS - CLK_PERIOD_NS / 2 + CLK_PERIOD_NS);
            en = 1'b1;
            start = $realtime;
            done_at = -1.0;
            fork
                begin
                    @(posedge done);
                    done_at = $realtime - start;
                end
                #(RUN_NS);
            join_any
            disable fork;
            if (done_at >= 0.0)
                #(RUN_NS - done_at);
            code = (sign ? -1.0 : 1.0) * (real'(mag) + (half ? 0.5 : 0.0));
            $display("model set=%0d code=%0.1f duty_pct=%0.4f pout_dbm=%0.4f done_ns=%0.1f law_code=%0.1f law_duty_pct=%0.4f",
                     sets, code, duty, pout, done_at, law_code, law_duty);
        end
    endtask

endmodule
