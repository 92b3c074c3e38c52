// =============================================================================
// sugtar_ctrl_tb.sv : self-checking testbench of the SAR controller
// =============================================================================

`timescale 1ns / 1ps

module sugtar_ctrl_tb;

    parameter int CAL_AVG = 8;

    localparam real PERIOD = 31.25;

    logic       clk = 1'b0, rst_n = 1'b0, en = 1'b0, cal = 1'b0, cmp = 1'b0;
    logic [9:0] code;
    logic       done, busy, cal_err, trk, cals, pd, cmpen;
    logic [2:0] thr;
    logic [8:0] dup, ddn;

    sugtar_ctrl #(.CAL_AVG(CAL_AVG)) dut (
        .CLK(clk), .RST_N(rst_n), .EN(en), .CAL(cal), .CMP(cmp),
        .CODE(code), .DONE(done), .BUSY(busy), .CAL_ERR(cal_err),
        .TRK(trk), .CALS(cals), .PD(pd), .CMPEN(cmpen), .THR(thr), .DUP(dup), .DDN(ddn)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ---- Converter model ----------------------------------------------------------

    // Input and threshold errors in LSB; the comparator fires on the falling edge.
    real vin = 0.0, held = 0.0;
    real error_low = 0.0, error_mid = 0.0, error_high = 0.0;
    int  failures = 0, unknowns = 0;

    function automatic real dac_shift(input logic [8:0] up, input logic [8:0] down);
        real shift = 0.0;
        for (int k = 0; k < 9; k++) begin
            real weight = (k == 8) ? 128.0 : real'(1 << k);
            if (down[k]) shift += weight;
            if (up[k])   shift -= weight;
        end
        return shift;
    endfunction

    function automatic real threshold(input logic [2:0] select);
        case (select)
            3'b000:  return -256.0 + error_low;
            3'b100:  return error_mid;
            3'b111:  return 256.0 + error_high;
            default: return 1.0e6;
        endcase
    endfunction

    always @(negedge trk) held = vin;
    always @(posedge cals) held = 0.0;

    always @(negedge clk)
        if (cmpen)
            cmp <= (held - dac_shift(dup, ddn) - threshold(thr)) > 0.0;

    // ---- Checks ------------------------------------------------------------------

    initial $timeformat(-9, 1, "", 10);

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0t ns: %s", $realtime, what);
    endtask

    // A DAC move while the inputs are shorted is lost into the offset.
    always @(dup or ddn)
        if (cals && (dup != 0 || ddn != 0)) fail("DAC moved while CALS was high");

    always @(posedge clk)
        if (trk && cals) fail("CALS high while tracking");

    task automatic wait_done(input int limit, output int clocks);
        clocks = 0;
        while (!done && clocks < limit) begin
            @(posedge clk);
            #1;
            clocks++;
        end
    endtask

    function automatic int ideal_code(input real value);
        int result = $floor(value + 512.0);
        return result < 0 ? 0 : result > 1023 ? 1023 : result;
    endfunction

    task automatic convert_check(input real value, input int tolerance);
        int clocks, expected;
        vin = value;
        // One conversion may already be under way with the old input.
        wait_done(40, clocks);
        @(posedge clk); #1;
        wait_done(40, clocks);
        expected = ideal_code(value);
        if (!done) fail($sformatf("no DONE for input %0.2f", value));
        else if (code > expected + tolerance || code + tolerance < expected)
            fail($sformatf("input %0.2f LSB gave %0d, expected %0d", value, code, expected));
        @(posedge clk); #1;
    endtask

    task automatic calibrate();
        int clocks;
        @(negedge clk); cal = 1'b1;
        repeat (4) @(negedge clk);
        cal = 1'b0;
        while (!busy) @(posedge clk);
        while (busy) @(posedge clk);
        #1;
    endtask

    task automatic enable_at(input real delay_after_edge, output int clocks_to_done);
        @(posedge clk);
        #(delay_after_edge);
        en = 1'b1;
        wait_done(60, clocks_to_done);
    endtask

    // ---- Sequence ----------------------------------------------------------------

    real inputs [8] = '{-449.7, -255.3, -244.6, -4.8, 5.2, 244.7, 255.4, 449.9};
    int  clocks;
    real start;

    initial begin
        // Reset: every output known
        #(3 * PERIOD);
        #1;
        foreach (code[k]) if ($isunknown(code[k])) unknowns++;
        if ($isunknown({done, busy, cal_err, trk, cals, pd, cmpen, thr, dup, ddn})) unknowns++;
        if (!pd) fail("PD low in reset");
        rst_n = 1'b1;

        // Conversion without threshold errors
        en = 1'b1;
        foreach (inputs[k]) convert_check(inputs[k], 0);
        convert_check(-700.0, 0);
        convert_check(700.0, 0);

        // Ends of the range: a raw code of 1024 must clip, not wrap to 0
        convert_check(-512.2, 0);
        convert_check(511.6, 0);
        convert_check(512.2, 0);

        // Calibration removes threshold errors up to the redundancy
        error_low = -37.5; error_mid = 22.5; error_high = 61.5;
        calibrate();
        if (cal_err) fail("CAL_ERR with errors inside the bound");
        foreach (inputs[k]) convert_check(inputs[k], 1);
        convert_check(-255.9 + error_low, 1);
        convert_check(-256.1 + error_low, 1);
        convert_check(error_mid + 0.3, 1);
        convert_check(error_mid - 0.3, 1);

        // Adjacent difference over 112 LSB sets CAL_ERR
        error_low = -90.0; error_mid = 90.0; error_high = 0.0;
        calibrate();
        if (!cal_err) fail("no CAL_ERR with 180 LSB between adjacent thresholds");
        error_low = 0.0; error_mid = 0.0; error_high = 0.0;
        calibrate();
        if (cal_err) fail("CAL_ERR stuck after a good calibration");

        // CAL_ERR bound, each adjacent pair on its own
        error_low = -108.0; error_mid = 0.0; error_high = 108.0;
        calibrate();
        if (cal_err) fail("CAL_ERR with 108 LSB between adjacent thresholds");
        error_low = -116.0; error_mid = 0.0; error_high = 0.0;
        calibrate();
        if (!cal_err) fail("no CAL_ERR with 116 LSB between the low and mid thresholds");
        error_low = 0.0; error_mid = 0.0; error_high = 0.0;
        calibrate();
        if (cal_err) fail("CAL_ERR stuck after a good calibration");
        // The low threshold sits 56 LSB from the high one, so only the mid-high pair is out.
        error_low = 60.0; error_mid = 0.0; error_high = 116.0;
        calibrate();
        if (!cal_err) fail("no CAL_ERR with 116 LSB between the mid and high thresholds");
        error_low = 0.0; error_mid = 0.0; error_high = 0.0;
        calibrate();
        if (cal_err) fail("CAL_ERR stuck after a good calibration");

        // Power-down within three clocks of EN low
        @(posedge clk); #3; en = 1'b0;
        repeat (3) @(posedge clk);
        #1;
        if (!pd || cmpen || trk || dup != 0 || ddn != 0) fail("not powered down three clocks after EN fell");

        // First code within 23 clocks of the first edge after EN, at any phase
        foreach (inputs[k]) begin
            vin = inputs[k];
            repeat (4) @(posedge clk);
            enable_at(PERIOD * k / 8.0 + 0.1, clocks);
            if (!done || clocks > 23) fail($sformatf("first DONE after %0d clocks", clocks));
            else if (code > ideal_code(inputs[k]) + 1 || code + 1 < ideal_code(inputs[k])) fail($sformatf("first code %0d for %0.2f", code, inputs[k]));
            @(negedge clk); en = 1'b0;
        end

        // Short bursts after a calibration request: one burst may be lost to
        // the aborted calibration, every later one must return a code in time.
        repeat (4) @(posedge clk);
        cal = 1'b1; repeat (4) @(posedge clk); cal = 1'b0;
        for (int burst = 0; burst < 4; burst++) begin
            repeat (6) @(posedge clk);
            vin = 100.3;
            enable_at(0.1, clocks);
            if (burst > 0 && (!done || clocks > 23)) fail($sformatf("burst %0d: no code within 23 clocks", burst));
            repeat (10000 / 31) @(posedge clk);
            en = 1'b0;
        end

        $display("unknown_outputs = %0d", unknowns);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #5ms;
        $display("FAIL: time-out");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
