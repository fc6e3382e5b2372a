// -----------------------------------------------------------------------------
// chertrim_cal_runt_tb.sv    One runt clock pulse during the search
// -----------------------------------------------------------------------------

// The comparator model follows the code 1.55 us late, as the free amplifier
// output recovers at ss_cold. Wrong codes are printed, not failed; only a
// calibration without a runt that goes wrong fails the bench.

`timescale 1ns / 1ps

module chertrim_cal_runt_tb;

    localparam realtime PERIOD        = 1000ns;
    localparam realtime RECOVERY      = 1550ns;
    localparam realtime RUNT_AT       = 750ns;
    localparam realtime RUNT_WIDTH    = 20ns;
    localparam realtime SOFT_START    = 6500ns;
    localparam int      SEARCH_EDGE   = 9;
    localparam int      CAL_FALL_EDGE = 21;
    localparam int      READY_EDGE    = 29;

    logic       base_clk = 1'b0;
    logic       runt     = 1'b0;
    logic       clk;
    logic       en;
    logic       bias_ok;
    logic       vin_ok;
    logic       ref_ok;
    logic       cmp;
    logic       in_band;
    logic       cal;
    logic       ready;
    logic [5:0] trim;

    real offset_lsb = 0.0;

    int cases       = 0;
    int wrong_codes = 0;
    int failures    = 0;

    always #(PERIOD / 2) base_clk = ~base_clk;
    assign clk = base_clk | runt;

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

    // Transport delay: every change of the code reaches cmp 1.55 us later,
    // however close the changes follow each other. With cal low the decision
    // inverter is held and cmp reads 0.
    logic decision;
    logic delayed;
    always_comb decision = offset_lsb - (real'(trim) - 32.0) + (cal ? 0.5 : 0.0) < 0.0;
    always @(decision) delayed <= #(RECOVERY) decision;
    assign cmp = cal ? delayed : 1'b0;

    // VOUT enters its band a soft start after cal falls
    assign #(SOFT_START, 0) in_band = !cal;

    // -------------------------------------------------------------------------
    // Edges of the regular clock and of the outputs
    // -------------------------------------------------------------------------

    int base_edges = 0;
    int cal_fall_at;
    int ready_rise_at;

    always @(posedge base_clk) base_edges++;

    always @(negedge cal)
        if (cal_fall_at < 0)
            cal_fall_at = base_edges;

    always @(posedge ready)
        if (ready_rise_at < 0)
            ready_rise_at = base_edges;

    // -------------------------------------------------------------------------
    // One calibration
    // -------------------------------------------------------------------------

    function automatic int expected_code(real offset);
        return 32 + int'($floor(offset + 0.5));
    endfunction

    // RUNT_BIT is the bit whose trial holds the runt, or -1 for none
    task automatic calibrate(real offset, int runt_bit, output int code);
        offset_lsb = offset;

        @(negedge base_clk);
        bias_ok = 1'b0;
        repeat (3) @(negedge base_clk);
        if (cal !== 1'b1 || ready !== 1'b0 || trim !== 6'd32) begin
            failures++;
            $display("FAIL offset %0.2f LSB: reset state wrong", offset);
        end
        #(PERIOD / 4);
        base_edges    = 0;
        cal_fall_at   = -1;
        ready_rise_at = -1;
        bias_ok = 1'b1;

        // Bit k's trial is set on edge SEARCH_EDGE + 2 (5 - k) and decided
        // two edges later; the MSB's trial stands from the reset.
        if (runt_bit >= 0) begin
            wait (base_edges == SEARCH_EDGE + 2 * (5 - runt_bit));
            #(RUNT_AT);
            runt = 1'b1;
            #(RUNT_WIDTH);
            runt = 1'b0;
        end

        wait (base_edges == READY_EDGE + 2);
        #(PERIOD / 4);
        if (cal !== 1'b0 || ready !== 1'b1) begin
            failures++;
            $display("FAIL offset %0.2f LSB, runt at bit %0d: cal %b ready %b at the end",
                     offset, runt_bit, cal, ready);
        end
        code = int'(trim);
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    int codes[5] = '{11, 20, 32, 44, 53};

    initial begin
        int  found;
        int  expected;
        real offset;

        en      = 1'b1;
        bias_ok = 1'b0;
        vin_ok  = 1'b1;
        ref_ok  = 1'b1;

        foreach (codes[i]) begin
            offset   = real'(codes[i] - 32) + 0.3;
            expected = expected_code(offset);

            // Without a runt the model must give the code on today's edges
            calibrate(offset, -1, found);
            if (found != expected || cal_fall_at != CAL_FALL_EDGE
                    || ready_rise_at != READY_EDGE) begin
                failures++;
                $display("FAIL offset %0.2f LSB without a runt: code %0d, expected %0d, cal fell at edge %0d, ready rose at edge %0d",
                         offset, found, expected, cal_fall_at, ready_rise_at);
            end

            for (int bit_k = 5; bit_k >= 0; bit_k--) begin
                calibrate(offset, bit_k, found);
                cases++;
                if (found != expected)
                    wrong_codes++;
                $display("chertrim_cal_runt_tb case: bit %0d offset %0.2f expected %0d found %0d cal_fall %0d ready %0d",
                         bit_k, offset, expected, found, cal_fall_at, ready_rise_at);
            end
        end

        $display("chertrim_cal_runt_tb: cases = %0d wrong_codes = %0d failures = %0d",
                 cases, wrong_codes, failures);
        if (failures != 0)
            $fatal(1, "chertrim_cal_runt_tb failed");
        $finish;
    end

endmodule
