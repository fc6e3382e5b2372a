// -----------------------------------------------------------------------------
// chertrim_cal_upset_tb.sv    Single-flop upsets through the whole calibration
// -----------------------------------------------------------------------------

// A case is corrupted when, with no reset, trim changes while cal is low or
// ready is high, cal rises again, ready falls, ready is high with VOUT out of
// its band, or the watch ends with ready low or with another code than the
// undisturbed one. A code that moves after an upset of a trim flop whose bit
// is already decided is counted apart, as a code upset.

`timescale 1ns / 1ps

module chertrim_cal_upset_tb;

    localparam realtime PERIOD        = 1000ns;
    localparam realtime RECOVERY      = 1500ns;
    localparam realtime SOFT_START    = 6500ns;
    localparam int      FIRST_DECIDE  = 11;
    localparam int      CAL_FALL_EDGE = 21;
    localparam int      READY_EDGE    = 29;
    localparam int      LAST_EDGE     = READY_EDGE + 5;
    localparam int      WATCH_EDGES   = 45;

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

    real offset_lsb = 0.0;

    int cases        = 0;
    int corruptions  = 0;
    int trim_cal_low = 0;
    int trim_ready   = 0;
    int cal_rises    = 0;
    int ready_falls  = 0;
    int ready_early  = 0;
    int wrong_codes  = 0;
    int stuck        = 0;
    int code_upsets  = 0;
    int failures     = 0;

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
    // Comparator and output band models
    // -------------------------------------------------------------------------

    // The decision lags the code by more than a cycle. With cal low the
    // decision stage is held and cmp reads 0, as in the regulator.
    logic decision;
    logic delayed;
    always_comb decision = offset_lsb - (real'(trim) - 32.0) + (cal ? 0.5 : 0.0) < 0.0;
    assign #(RECOVERY) delayed = decision;
    assign cmp = cal ? delayed : 1'b0;

    // VOUT enters its band a soft start after cal falls and leaves it at once
    // when cal rises. The soft start is longer than the close and ends between
    // clock edges, so ready waits on in_band alone.
    assign #(SOFT_START, 0) in_band = !cal;

    // -------------------------------------------------------------------------
    // Flops of the controller
    // -------------------------------------------------------------------------

    localparam int FLOPS = 37;

    // Bit k of state is flop k of the table below
    logic [FLOPS-1:0] state;
    assign state = {dut.band_sync, dut.supply_sync, dut.reset_sync,
                    dut.trim_copies, dut.ready_copies, dut.done_copies, dut.count_parity,
                    dut.count, dut.phase};

    string register_names[11] = '{"phase", "count", "count_parity", "done_copies",
                                  "ready_copies", "trim_copies[0]", "trim_copies[1]",
                                  "trim_copies[2]", "reset_sync", "supply_sync",
                                  "band_sync"};
    int    register_widths[11]  = '{3, 4, 1, 3, 3, 6, 6, 6, 1, 1, 3};
    bit    register_is_trim[11] = '{0, 0, 0, 0, 0, 1, 1, 1, 0, 0, 0};
    string flop_names[FLOPS];

    // Bit of trim that each flop holds, or -1
    int    trim_bits[FLOPS];

    task automatic name_flops();
        int flop = 0;
        foreach (register_names[i])
            for (int k = 0; k < register_widths[i]; k++) begin
                if (register_widths[i] == 1)
                    flop_names[flop] = register_names[i];
                else
                    flop_names[flop] = $sformatf("%s[%0d]", register_names[i], k);
                if (register_is_trim[i])
                    trim_bits[flop] = k;
                else
                    trim_bits[flop] = -1;
                flop++;
            end
        if (flop != FLOPS)
            fail($sformatf("the table names %0d flops, the state holds %0d", flop, FLOPS));
    endtask

    localparam int RELEASE    = 0;
    localparam int FORCE_LOW  = 1;
    localparam int FORCE_HIGH = 2;

    `define DRIVE(path) begin \
        if (action == FORCE_LOW) force path = 1'b0; \
        else if (action == FORCE_HIGH) force path = 1'b1; \
        else release path; \
    end

    // Each flop is forced with constants: Icarus evaluates a variable
    // right-hand side of a force only once, and takes no variable bit select.
    task automatic drive_flop(int flop, int action);
        case (flop)
            0:  `DRIVE(dut.phase[0])
            1:  `DRIVE(dut.phase[1])
            2:  `DRIVE(dut.phase[2])
            3:  `DRIVE(dut.count[0])
            4:  `DRIVE(dut.count[1])
            5:  `DRIVE(dut.count[2])
            6:  `DRIVE(dut.count[3])
            7:  `DRIVE(dut.count_parity)
            8:  `DRIVE(dut.done_copies[0])
            9:  `DRIVE(dut.done_copies[1])
            10: `DRIVE(dut.done_copies[2])
            11: `DRIVE(dut.ready_copies[0])
            12: `DRIVE(dut.ready_copies[1])
            13: `DRIVE(dut.ready_copies[2])
            14: `DRIVE(dut.trim_copies[0][0])
            15: `DRIVE(dut.trim_copies[0][1])
            16: `DRIVE(dut.trim_copies[0][2])
            17: `DRIVE(dut.trim_copies[0][3])
            18: `DRIVE(dut.trim_copies[0][4])
            19: `DRIVE(dut.trim_copies[0][5])
            20: `DRIVE(dut.trim_copies[1][0])
            21: `DRIVE(dut.trim_copies[1][1])
            22: `DRIVE(dut.trim_copies[1][2])
            23: `DRIVE(dut.trim_copies[1][3])
            24: `DRIVE(dut.trim_copies[1][4])
            25: `DRIVE(dut.trim_copies[1][5])
            26: `DRIVE(dut.trim_copies[2][0])
            27: `DRIVE(dut.trim_copies[2][1])
            28: `DRIVE(dut.trim_copies[2][2])
            29: `DRIVE(dut.trim_copies[2][3])
            30: `DRIVE(dut.trim_copies[2][4])
            31: `DRIVE(dut.trim_copies[2][5])
            32: `DRIVE(dut.reset_sync)
            33: `DRIVE(dut.supply_sync)
            34: `DRIVE(dut.band_sync[0])
            35: `DRIVE(dut.band_sync[1])
            36: `DRIVE(dut.band_sync[2])
            default: fail($sformatf("no flop %0d", flop));
        endcase
    endtask

    `undef DRIVE

    // -------------------------------------------------------------------------
    // Edge counter and output watch
    // -------------------------------------------------------------------------

    int edge_count = 0;
    always @(posedge clk) edge_count++;

    // Edge on which ready rose in each case, and its range over the cases
    int ready_rise_at;
    int ready_first = 1000;
    int ready_last  = 0;

    always @(posedge ready)
        ready_rise_at = edge_count;

    bit         watching = 1'b0;
    bit         hit_trim_cal_low;
    bit         hit_trim_ready;
    bit         hit_cal_rise;
    bit         hit_ready_fall;
    bit         hit_ready_early;
    logic       last_cal;
    logic       last_ready;
    logic [5:0] last_trim;
    realtime    cal_low_since;
    realtime    ready_high_since;

    task automatic start_watch();
        hit_trim_cal_low = 1'b0;
        hit_trim_ready   = 1'b0;
        hit_cal_rise     = 1'b0;
        hit_ready_fall   = 1'b0;
        hit_ready_early  = 1'b0;
        last_cal         = cal;
        last_ready       = ready;
        last_trim        = trim;
        cal_low_since    = cal === 1'b1 ? -1.0 : $realtime;
        ready_high_since = ready === 1'b0 ? -1.0 : $realtime;
        watching         = 1'b1;
    endtask

    // The last decision writes trim on the edge that lowers cal, so a change
    // of trim counts only when cal fell, or ready rose, at an earlier time.
    // The order in which one edge updates the outputs then does not matter.
    always @(trim, cal, ready) begin
        if (watching) begin
            if (cal !== 1'b1 && cal_low_since < 0.0)
                cal_low_since = $realtime;
            else if (cal === 1'b1)
                cal_low_since = -1.0;
            if (ready !== 1'b0 && ready_high_since < 0.0)
                ready_high_since = $realtime;
            else if (ready === 1'b0)
                ready_high_since = -1.0;

            if (trim !== last_trim) begin
                if (cal_low_since >= 0.0 && cal_low_since < $realtime)
                    hit_trim_cal_low = 1'b1;
                if (ready_high_since >= 0.0 && ready_high_since < $realtime)
                    hit_trim_ready = 1'b1;
            end
            if (last_cal === 1'b0 && cal !== 1'b0)
                hit_cal_rise = 1'b1;
            if (last_ready === 1'b1 && ready !== 1'b1)
                hit_ready_fall = 1'b1;
            last_cal   = cal;
            last_ready = ready;
            last_trim  = trim;
        end
    end

    always @(ready, in_band)
        if (watching && ready !== 1'b0 && in_band !== 1'b1)
            hit_ready_early = 1'b1;

    // -------------------------------------------------------------------------
    // Undisturbed calibrations
    // -------------------------------------------------------------------------

    // The state after each edge, for codes 0 to 63, read a quarter period late
    logic [FLOPS-1:0] reference [64 * (LAST_EDGE + 1)];

    function automatic real offset_for(int code);
        return real'(code - 32) + 0.3;
    endfunction

    // Icarus pads both arms of a string ?: to the longer one
    function automatic string kind(bit held);
        if (held)
            return "held";
        return "set";
    endfunction

    task automatic fail(string message);
        failures++;
        $display("FAIL %s", message);
    endtask

    // Reset, then release between edges
    task automatic start(int code, string name);
        offset_lsb = offset_for(code);
        @(negedge clk);
        bias_ok = 1'b0;
        repeat (3) @(negedge clk);
        if (cal !== 1'b1 || ready !== 1'b0 || trim !== 6'd32)
            fail({name, ": reset state wrong"});
        #(PERIOD / 4);
        edge_count    = 0;
        ready_rise_at = -1;
        bias_ok = 1'b1;
    endtask

    task automatic record(int code);
        string name = $sformatf("code %0d undisturbed", code);

        start(code, name);
        start_watch();
        for (int edge_index = 1; edge_index <= LAST_EDGE; edge_index++) begin
            wait (edge_count == edge_index);
            #(PERIOD / 4);
            reference[code * (LAST_EDGE + 1) + edge_index] = state;
            if (edge_index == CAL_FALL_EDGE - 1 && cal !== 1'b1)
                fail($sformatf("%s: cal fell before edge %0d", name, CAL_FALL_EDGE));
            if (edge_index == CAL_FALL_EDGE && (cal !== 1'b0 || trim !== 6'(code)))
                fail($sformatf("%s: cal %b trim %0d after the search", name, cal, trim));
        end
        watching = 1'b0;

        if (ready_rise_at != READY_EDGE || ready !== 1'b1)
            fail($sformatf("%s: ready rose at edge %0d, expected %0d", name, ready_rise_at,
                           READY_EDGE));
        if (hit_trim_cal_low || hit_trim_ready || hit_cal_rise || hit_ready_fall
                || hit_ready_early)
            fail({name, ": outputs misbehaved"});
    endtask

    // -------------------------------------------------------------------------
    // One case
    // -------------------------------------------------------------------------

    // Watches the outputs up to edge END_EDGE and counts the case. In a code
    // case a trim flop whose bit is already decided was upset, so a code that
    // moves is a code upset rather than a corruption.
    task automatic judge(string name, int code, int end_edge, bit code_case, output bit kept);
        bit wrong_code;
        bit moved_code;
        bit corrupted;

        wait (edge_count == end_edge);
        #(PERIOD / 4);
        watching = 1'b0;

        wrong_code = trim !== 6'(code);
        moved_code = hit_trim_cal_low || hit_trim_ready || wrong_code;
        corrupted  = hit_cal_rise || hit_ready_fall || hit_ready_early || ready !== 1'b1
                     || (moved_code && !code_case);

        cases++;
        if (code_case) begin
            code_upsets += moved_code;
        end else begin
            trim_cal_low += hit_trim_cal_low;
            trim_ready   += hit_trim_ready;
            wrong_codes  += wrong_code;
        end
        cal_rises   += hit_cal_rise;
        ready_falls += hit_ready_fall;
        ready_early += hit_ready_early;
        stuck       += ready !== 1'b1;
        corruptions += corrupted;

        if (corrupted)
            $display("CORRUPT %s: trim %0d cal %b ready %b", name, trim, cal, ready);
        else if (code_case && moved_code)
            $display("CODE %s: trim %0d", name, trim);
        if (ready === 1'b1) begin
            if (ready_rise_at < ready_first) ready_first = ready_rise_at;
            if (ready_rise_at > ready_last)  ready_last  = ready_rise_at;
        end
        kept = !corrupted && !moved_code;
    endtask

    // Calibrates to CODE and flips FLOP a quarter period after edge
    // UPSET_EDGE, either until the next edge (set) or for one whole period
    // (held), then watches the outputs.
    task automatic run_flip(int code, int flop, int upset_edge, bit held, output bit kept,
                            input string label = "");
        string            name;
        logic [FLOPS-1:0] expected;
        logic             value;
        int               bit_k;
        bit               code_case;

        name = $sformatf("code %0d, %s flipped after edge %0d, %s", code, flop_names[flop],
                         upset_edge, kind(held));
        if (label != "")
            name = {label, ", ", name};

        start(code, name);
        wait (edge_count == upset_edge);
        #(PERIOD / 4);
        expected = reference[code * (LAST_EDGE + 1) + upset_edge];
        if (state !== expected) begin
            fail($sformatf("%s: state %h before the upset, undisturbed %h", name, state,
                           expected));
            kept = 1'b0;
            return;
        end

        // A force that did not take, or that took on another flop, would
        // leave nothing to judge
        start_watch();
        value = !state[flop];
        drive_flop(flop, value ? FORCE_HIGH : FORCE_LOW);
        expected[flop] = value;
        #1ns;
        if (state !== expected)
            fail($sformatf("%s: state %h under the force, expected %h", name, state, expected));
        #((held ? PERIOD : PERIOD / 2) - 1ns);
        drive_flop(flop, RELEASE);
        #1ns;
        if (!held && state[flop] !== value)
            fail($sformatf("%s: the flop reads %b after the release", name, state[flop]));

        bit_k     = trim_bits[flop];
        code_case = bit_k >= 0 && upset_edge >= FIRST_DECIDE + 2 * (5 - bit_k);
        judge(name, code, upset_edge + WATCH_EDGES, code_case, kept);
    endtask

    // Calibrates to CODE and forces phase or count to VALUE in the cycle that
    // follows edge UPSET_EDGE, in the close or in READY
    task automatic run_value(int code, bit on_count, int value, int upset_edge, bit held);
        string      name;
        bit         kept;
        logic [3:0] bits;

        name = $sformatf("code %0d, %s %0d after edge %0d, %s", code,
                         on_count ? "count" : "phase", value, upset_edge, kind(held));
        start(code, name);
        wait (edge_count == upset_edge);
        #(PERIOD / 4);
        if (state !== reference[code * (LAST_EDGE + 1) + upset_edge]) begin
            fail({name, ": state before the upset differs from the undisturbed run"});
            return;
        end

        start_watch();
        bits = 4'(value);
        for (int k = 0; k < (on_count ? 4 : 3); k++)
            drive_flop(on_count ? 3 + k : k, bits[k] ? FORCE_HIGH : FORCE_LOW);
        #1ns;
        if ((on_count ? int'(dut.count) : int'(state[2:0])) != value)
            fail($sformatf("%s: the register does not read %0d under the force", name, value));
        #((held ? PERIOD : PERIOD / 2) - 1ns);
        for (int k = 0; k < (on_count ? 4 : 3); k++)
            drive_flop(on_count ? 3 + k : k, RELEASE);

        judge(name, code, upset_edge + WATCH_EDGES, 1'b0, kept);
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    int codes[3] = '{20, 32, 44};

    // Design review R27, offset 7.3 LSB and undisturbed code 39. The done
    // copies took the place of the cal flop, so the review's cal cleared is a
    // done copy set here. The release now passes one flop, so the review's
    // edges 14 and 9 are edges 13 and 8.
    task automatic review_case(string label, int flop, int upset_edge);
        bit kept;
        run_flip(39, flop, upset_edge, 1'b0, kept, label);
        if (kept)
            $display("review case %s after edge %0d: code %0d, ready %b, kept", label,
                     upset_edge, trim, ready);
        else
            $display("review case %s after edge %0d: code %0d, ready %b, NOT KEPT", label,
                     upset_edge, trim, ready);
    endtask

    initial begin
        bit kept;

        en      = 1'b1;
        bias_ok = 1'b0;
        vin_ok  = 1'b1;
        ref_ok  = 1'b1;
        name_flops();

        record(39);
        foreach (codes[i])
            record(codes[i]);

        review_case("ready copy set for one cycle", 11, 13);
        review_case("done copy set for one cycle",   8, 13);
        review_case("done copy set in the settle",   8,  8);

        foreach (codes[i])
            for (int flop = 0; flop < FLOPS; flop++)
                for (int upset_edge = 1; upset_edge <= LAST_EDGE; upset_edge++)
                    for (int held = 0; held < 2; held++)
                        run_flip(codes[i], flop, upset_edge, held[0], kept);

        foreach (codes[i])
            for (int on_count = 0; on_count < 2; on_count++)
                for (int value = 0; value < (on_count ? 16 : 8); value++)
                    for (int upset_edge = CAL_FALL_EDGE; upset_edge <= LAST_EDGE; upset_edge++)
                        for (int held = 0; held < 2; held++)
                            run_value(codes[i], on_count[0], value, upset_edge, held[0]);

        $display("ready rose between edges %0d and %0d, %0d without an upset",
                 ready_first, ready_last, READY_EDGE);
        $display({"chertrim_cal_upset_tb: cases = %0d corruptions = %0d trim_cal_low = %0d",
                  " trim_ready = %0d cal_rises = %0d ready_falls = %0d ready_early = %0d",
                  " wrong_codes = %0d stuck = %0d code_upsets = %0d failures = %0d"},
                 cases, corruptions, trim_cal_low, trim_ready, cal_rises, ready_falls,
                 ready_early, wrong_codes, stuck, code_upsets, failures);
        if (corruptions != 0 || failures != 0)
            $fatal(1, "chertrim_cal_upset_tb failed");
        $finish;
    end

endmodule
