// -----------------------------------------------------------------------------
// chertrim_cal_tb.sv    Self-checking search bench around a comparator model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module chertrim_cal_tb;

    localparam realtime PERIOD        = 1000ns;
    localparam realtime RECOVERY      = 1500ns;
    localparam realtime SOFT_START    = 6500ns;
    localparam int      CAL_FALL_EDGE = 21;
    localparam int      READY_EDGE    = 29;
    localparam int      FIRST_DECIDE  = 11;
    localparam int      HOLD_CYCLES   = 30;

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

    real offset_lsb;
    int  failures = 0;
    int  cases    = 0;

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

    // The decision lags the code by more than one cycle, as the free amplifier
    // output does at ss_cold, so sampling one edge early reads the old code.
    function automatic real effective_input(real offset, logic [5:0] code, logic cal_level);
        return offset - (real'(code) - 32.0) + (cal_level ? 0.5 : 0.0);
    endfunction

    logic decision;
    always_comb decision = effective_input(offset_lsb, trim, cal) < 0.0;
    assign #(RECOVERY) cmp = decision;

    // -------------------------------------------------------------------------
    // Output band model
    // -------------------------------------------------------------------------

    // VOUT enters its band a soft start after cal falls and leaves it at once
    // when cal rises. The soft start is longer than the close and ends between
    // clock edges, so ready waits on in_band alone.
    assign #(SOFT_START, 0) in_band = !cal;

    // -------------------------------------------------------------------------
    // Edge monitor
    // -------------------------------------------------------------------------

    int         edge_count;
    int         cal_fall_at;
    int         ready_rise_at;
    int         bad_trim_edges;
    int         early_ready_edges;
    logic [5:0] trim_before;

    // Outputs are read a quarter period after the edge, so that a netlist
    // with cell delays can be run through the same monitor.
    always @(posedge clk) begin
        trim_before = trim;
        edge_count++;
        #(PERIOD / 4);

        if (cal == 1'b0 && cal_fall_at < 0)
            cal_fall_at = edge_count;
        if (ready == 1'b1 && ready_rise_at < 0)
            ready_rise_at = edge_count;
        if (ready !== 1'b0 && in_band !== 1'b1)
            early_ready_edges++;

        if (trim !== trim_before) begin
            if (edge_count < FIRST_DECIDE || edge_count > CAL_FALL_EDGE
                    || (edge_count - FIRST_DECIDE) % 2 != 0)
                bad_trim_edges++;
        end
    end

    // -------------------------------------------------------------------------
    // One calibration
    // -------------------------------------------------------------------------

    function automatic int expected_code(real offset);
        int code;
        code = 32 + $floor(offset + 0.5);
        if (code < 0)  code = 0;
        if (code > 63) code = 63;
        return code;
    endfunction

    task automatic fail(string message);
        failures++;
        $display("FAIL offset %0.2f LSB: %s", offset_lsb, message);
    endtask

    task automatic calibrate(real offset, bit saturates);
        real        residue;
        logic [5:0] final_code;

        cases++;
        offset_lsb = offset;

        // Reset, then release between edges
        @(negedge clk);
        bias_ok = 1'b0;
        repeat (3) @(negedge clk);
        if (cal !== 1'b1 || ready !== 1'b0 || trim !== 6'd32)
            fail("reset state wrong");
        #(PERIOD / 4);
        edge_count        = 0;
        cal_fall_at       = -1;
        ready_rise_at     = -1;
        bad_trim_edges    = 0;
        early_ready_edges = 0;
        bias_ok = 1'b1;

        repeat (READY_EDGE + 2) @(negedge clk);

        if (cal_fall_at != CAL_FALL_EDGE)
            fail($sformatf("cal fell at edge %0d, expected %0d", cal_fall_at, CAL_FALL_EDGE));
        if (ready_rise_at != READY_EDGE)
            fail($sformatf("ready rose at edge %0d, expected %0d", ready_rise_at, READY_EDGE));
        if (bad_trim_edges != 0)
            fail($sformatf("trim moved on %0d edges outside the decisions", bad_trim_edges));
        if (early_ready_edges != 0)
            fail($sformatf("ready high with VOUT out of its band on %0d edges", early_ready_edges));

        final_code = trim;
        residue    = offset - (real'(final_code) - 32.0);
        if (final_code != 6'(expected_code(offset)))
            fail($sformatf("code %0d, expected %0d", final_code, expected_code(offset)));
        if (!saturates && (residue > 0.5 || residue < -0.5))
            fail($sformatf("residue %0.2f LSB outside half an LSB", residue));

        // Hold in regulation, vin_ok and ref_ok dropping out
        vin_ok = 1'b0;
        ref_ok = 1'b0;
        repeat (HOLD_CYCLES) begin
            @(negedge clk);
            if (trim !== final_code || cal !== 1'b0 || ready !== 1'b1)
                fail("state moved after ready");
        end
        vin_ok = 1'b1;
        ref_ok = 1'b1;
    endtask

    // -------------------------------------------------------------------------
    // Offsets across the whole trim range
    // -------------------------------------------------------------------------

    function automatic real fraction(int index);
        case (index)
            0:       return 0.1;
            1:       return 0.4;
            2:       return 0.6;
            default: return 0.9;
        endcase
    endfunction

    initial begin
        en         = 1'b1;
        bias_ok    = 1'b0;
        vin_ok     = 1'b1;
        ref_ok     = 1'b1;
        offset_lsb = 0.0;

        // Codes 0 to 63 cover offsets from -32.5 to +31.5 LSB
        for (int k = -32; k <= 31; k++)
            for (int i = 0; i < 4; i++)
                if (k + fraction(i) < 31.5)
                    calibrate(k + fraction(i), 1'b0);

        calibrate(-40.0, 1'b1);
        calibrate( 40.0, 1'b1);

        $display("chertrim_cal_tb: cases = %0d failures = %0d", cases, failures);
        if (failures != 0)
            $fatal(1, "chertrim_cal_tb failed");
        $finish;
    end

endmodule
