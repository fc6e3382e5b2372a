// -----------------------------------------------------------------------------
// chertrim_cal_reset_tb.sv    Reset from an unknown state, resets in regulation
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module chertrim_cal_reset_tb;

    localparam realtime PERIOD        = 1000ns;
    localparam realtime RECOVERY      = 1500ns;
    localparam realtime SOFT_START    = 6500ns;
    localparam realtime SETTLE        = 20ns;
    localparam int      RUN_EDGES     = 32;
    localparam int      CAL_FALL_EDGE = 21;

    // Inputs start unknown on purpose; only the clock has a level at time zero
    logic       clk = 1'b0;
    logic       en;
    logic       bias_ok;
    logic       vin_ok;
    logic       ref_ok;
    logic       cmp;
    logic       in_band;
    logic       cal;
    logic       ready;
    logic [5:0] trim;

    real offset_lsb = 3.3;
    bit  checking   = 1'b0;
    int  checks     = 0;
    int  unknowns   = 0;
    int  failures   = 0;

    always #(PERIOD / 2) clk = ~clk;

    chertrim_cal dut (
        .clk     (clk),
        .en      (en),
        .bias_ok (bias_ok),
        .vin_ok  (vin_ok),
        .ref_ok  (ref_ok),
        .cmp     (cmp),
        .in_band (in_band),
        .cal     (cal),
        .ready   (ready),
        .trim    (trim)
    );

    // -------------------------------------------------------------------------
    // Comparator model
    // -------------------------------------------------------------------------

    // An unknown code gives an unknown decision, so X cannot hide behind cmp.
    // Icarus reads $isunknown of a concatenation of nets wrongly, so each
    // signal is tested on its own.
    logic decision;
    always_comb begin
        if ($isunknown(trim) || $isunknown(cal))
            decision = 1'bx;
        else
            decision = offset_lsb - (real'(trim) - 32.0) + (cal ? 0.5 : 0.0) < 0.0;
    end
    assign #(RECOVERY) cmp = decision;

    // -------------------------------------------------------------------------
    // Output band model
    // -------------------------------------------------------------------------

    // VOUT enters its band a soft start after cal falls and leaves it when cal
    // rises. band_blocked keeps it out, as a soft start that never ends.
    logic soft_start_over;
    bit   band_blocked = 1'b0;

    assign #(SOFT_START, 0) soft_start_over = !cal;
    assign in_band = soft_start_over & !band_blocked;

    // -------------------------------------------------------------------------
    // Edges since the last release
    // -------------------------------------------------------------------------

    int edges       = 0;
    int cal_fell_at = -1;

    always @(posedge clk) edges++;

    always @(cal)
        if (cal === 1'b0 && cal_fell_at < 0)
            cal_fell_at = edges;

    // -------------------------------------------------------------------------
    // Unknown output monitor
    // -------------------------------------------------------------------------

    task automatic sample_outputs();
        checks++;
        if ($isunknown(cal))   unknowns++;
        if ($isunknown(ready)) unknowns++;
        if ($isunknown(trim))  unknowns++;
    endtask

    always @(cal, ready, trim)
        if (checking)
            sample_outputs();

    always @(posedge clk, negedge clk)
        if (checking)
            sample_outputs();

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    function automatic logic [5:0] expected_code(real offset);
        return 6'(32 + int'($floor(offset + 0.5)));
    endfunction

    task automatic expect_state(string step, logic cal_level, logic ready_level, logic [5:0] code);
        if (cal !== cal_level || ready !== ready_level || trim !== code) begin
            failures++;
            $display("FAIL %s: cal %b ready %b trim %0d, expected %b %b %0d",
                     step, cal, ready, trim, cal_level, ready_level, code);
        end
    endtask

    task automatic expect_reset(string step);
        expect_state(step, 1'b1, 1'b0, 6'd32);
    endtask

    task automatic expect_calibrated(string step);
        expect_state(step, 1'b0, 1'b1, expected_code(offset_lsb));
    endtask

    task automatic expect_out_of_band(string step);
        expect_state(step, 1'b0, 1'b0, expected_code(offset_lsb));
    endtask

    // en pulsed low for two cycles, as a new power-up request
    task automatic restart();
        en = 1'b0;
        repeat (2) @(negedge clk);
        en          = 1'b1;
        edges       = 0;
        cal_fell_at = -1;
    endtask

    // Still in reset long after a calibration would have ended
    task automatic expect_waiting(string step);
        repeat (RUN_EDGES + 10) @(negedge clk);
        expect_reset(step);
    endtask

    task automatic expect_run(string step);
        repeat (RUN_EDGES) @(negedge clk);
        expect_calibrated(step);
    endtask

    // vin_ok or ref_ok low for two cycles from a quarter period after edge
    // DIP_EDGE. The calibration must start again, so cal falls late, and end
    // with the right code.
    task automatic supply_dip(string step, bit on_reference, int dip_edge, real offset);
        offset_lsb = offset;
        restart();
        wait (edges == dip_edge);
        #(PERIOD / 4);
        if (cal !== 1'b1 || ready !== 1'b0) begin
            failures++;
            $display("FAIL %s: cal %b ready %b before the dip", step, cal, ready);
        end

        if (on_reference) ref_ok = 1'b0; else vin_ok = 1'b0;
        repeat (2) @(negedge clk);
        if (on_reference) ref_ok = 1'b1; else vin_ok = 1'b1;

        repeat (RUN_EDGES + 4) @(negedge clk);
        expect_calibrated(step);
        if (cal_fell_at <= dip_edge + CAL_FALL_EDGE - 4) begin
            failures++;
            $display("FAIL %s: cal fell at edge %0d, no restart after the dip at edge %0d",
                     step, cal_fell_at, dip_edge);
        end
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    initial begin
        // Unknown state, clocked twice before any reset
        repeat (2) @(posedge clk);
        #200ns;

        // Reset applied with en already high
        en       = 1'b1;
        bias_ok  = 1'b0;
        vin_ok   = 1'b0;
        ref_ok   = 1'b0;

        // Outputs are judged once the reset has passed the cells' delays
        #(SETTLE);
        checking = 1'b1;
        sample_outputs();
        expect_reset("bias_ok low from unknown state");

        repeat (4) @(negedge clk);
        expect_reset("held by bias_ok");

        // vin_ok and ref_ok high during reset change nothing
        vin_ok = 1'b1;
        ref_ok = 1'b1;
        repeat (4) @(negedge clk);
        expect_reset("vin_ok high under reset");

        // Release
        #(PERIOD / 4);
        bias_ok = 1'b1;
        repeat (RUN_EDGES) @(negedge clk);
        expect_calibrated("first calibration");

        // vin_ok and ref_ok fall in regulation
        vin_ok = 1'b0;
        ref_ok = 1'b0;
        repeat (40) begin
            @(negedge clk);
            expect_calibrated("vin_ok and ref_ok low in regulation");
        end

        vin_ok = 1'b1;
        ref_ok = 1'b1;
        repeat (RUN_EDGES + 4) begin
            @(negedge clk);
            expect_calibrated("vin_ok back in regulation");
        end

        // en low in regulation resets at once, between clock edges
        offset_lsb = -7.6;
        #(PERIOD / 4);
        en = 1'b0;
        #(SETTLE);
        expect_reset("en low in regulation");
        repeat (3) @(negedge clk);
        expect_reset("held by en");

        // Release recalibrates with vin_ok already high
        en = 1'b1;
        repeat (RUN_EDGES) @(negedge clk);
        expect_calibrated("calibration after en");

        // A pulse on en shorter than a cycle still resets
        offset_lsb = 12.1;
        #(PERIOD / 4);
        en = 1'b0;
        #100ns;
        en = 1'b1;
        #(SETTLE);
        expect_reset("short en pulse");
        repeat (RUN_EDGES) @(negedge clk);
        expect_calibrated("calibration after en pulse");

        // bias_ok low in regulation resets as en does
        offset_lsb = -0.4;
        #(PERIOD / 4);
        bias_ok = 1'b0;
        #(SETTLE);
        expect_reset("bias_ok low in regulation");
        repeat (2) @(negedge clk);
        bias_ok = 1'b1;
        repeat (RUN_EDGES) @(negedge clk);
        expect_calibrated("calibration after bias_ok");

        // Reset released while vin_ok is low waits for it
        offset_lsb = 20.9;
        vin_ok = 1'b0;
        restart();
        expect_waiting("waiting for vin_ok");
        vin_ok = 1'b1;
        expect_run("calibration after vin_ok");

        // Reset released with the supply good but no reference waits for ref_ok
        offset_lsb = -15.3;
        ref_ok = 1'b0;
        restart();
        expect_waiting("waiting for ref_ok");
        ref_ok = 1'b1;
        expect_run("calibration after ref_ok");

        // vin_ok still high from before the reference, for under two
        // cycles after ref_ok rises, must not start a calibration
        offset_lsb = 7.6;
        ref_ok = 1'b0;
        vin_ok = 1'b1;
        restart();
        repeat (6) @(negedge clk);
        #(PERIOD / 4);
        ref_ok = 1'b1;
        #(PERIOD * 1.6);
        vin_ok = 1'b0;
        expect_waiting("vin_ok falling after ref_ok rose");
        vin_ok = 1'b1;
        expect_run("calibration after the supply is judged again");

        // Supply or reference falling in the settle and in the search
        supply_dip("vin_ok dip in the settle",   1'b0,  7,  9.3);
        supply_dip("ref_ok dip in the settle",   1'b1,  8, -4.6);
        supply_dip("vin_ok dip in the search",   1'b0, 15, 17.2);
        supply_dip("ref_ok dip in the search",   1'b1, 18, -22.7);

        // vin_ok alone falling in READY
        offset_lsb = 5.2;
        restart();
        expect_run("calibration before the vin_ok fall");
        vin_ok = 1'b0;
        repeat (RUN_EDGES) begin
            @(negedge clk);
            expect_calibrated("vin_ok low in READY");
        end
        vin_ok = 1'b1;

        // VOUT that never reaches its band holds ready low, with the code kept
        offset_lsb   = -9.8;
        band_blocked = 1'b1;
        restart();
        repeat (3 * RUN_EDGES) @(negedge clk);
        expect_out_of_band("in_band never rising");
        band_blocked = 1'b0;
        repeat (4) @(negedge clk);
        expect_calibrated("in_band rising late");

        // VOUT leaving its band after ready
        band_blocked = 1'b1;
        repeat (RUN_EDGES) begin
            @(negedge clk);
            expect_calibrated("in_band falling after ready");
        end
        band_blocked = 1'b0;

        checking = 1'b0;
        $display("chertrim_cal_reset_tb: checks = %0d unknown_outputs = %0d failures = %0d",
                 checks, unknowns, failures);
        if (unknowns != 0 || failures != 0)
            $fatal(1, "chertrim_cal_reset_tb failed");
        $finish;
    end

endmodule
