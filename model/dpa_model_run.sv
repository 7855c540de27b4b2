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

    initial begin
        #(CLK_DELAY_NS);
        forever #(CLK_PERIOD_NS / 2) cal_clk = ~cal_clk;
    end

    // PARAMETER SETS
    // One line each: duty at code 0, at +4 +8 +16 +24 +31, at -4 -8 -16 -24
    // -31, then offset, gap and output power at code 0.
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
            count = $fscanf(file, "%f %f %f %f %f %f %f %f %f %f %f %f %f %f\n", duty_code0,
                            duty_up[0], duty_up[1], duty_up[2], duty_up[3], duty_up[4],
                            duty_down[0], duty_down[1], duty_down[2], duty_down[3], duty_down[4],
                            offset, gap, pout_code0);
            if (count == 14) begin
                run_one();
                sets = sets + 1;
            end else if (count > 0 || !$feof(file)) begin
                $display("error: line %0d of %s holds %0d of 14 numbers", sets + 1, path, count);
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
            $display("model set=%0d code=%0.1f duty_pct=%0.4f pout_dbm=%0.4f done_ns=%0.1f",
                     sets, code, duty, pout, done_at);
        end
    endtask

endmodule
