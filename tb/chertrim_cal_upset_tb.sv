// -----------------------------------------------------------------------------
// chertrim_cal_upset_tb.sv    State upsets after the search, in close and ready
// -----------------------------------------------------------------------------

// A case is corrupted when, with no reset, trim changes while cal is low or
// ready is high, cal rises again, or ready falls. A set upset holds the forced
// value until the next edge, a held upset for one whole clock period.

`timescale 1ns / 1ps

module chertrim_cal_upset_tb;

    localparam realtime PERIOD        = 1000ns;
    localparam realtime RECOVERY      = 1500ns;
    localparam int      CAL_FALL_EDGE = 22;
    localparam int      READY_EDGE    = 28;
    localparam int      READY_CYCLES  = 6;
    localparam int      WATCH_EDGES   = 48;

    logic       clk = 1'b0;
    logic       en;
    logic       bias_ok;
    logic       vin_ok;
    logic       ref_ok;
    logic       cmp;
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
    int stuck        = 0;
    int failures     = 0;

    always #(PERIOD / 2) clk = ~clk;

    chertrim_cal dut (
        .clk     (clk),
        .en      (en),
        .bias_ok (bias_ok),
        .vin_ok  (vin_ok),
        .ref_ok  (ref_ok),
        .cmp     (cmp),
        .cal     (cal),
        .ready   (ready),
        .trim    (trim)
    );

    // -------------------------------------------------------------------------
    // Comparator model
    // -------------------------------------------------------------------------

    // The decision lags the code by more than a cycle. With cal low the
    // decision stage is held and cmp reads 0, as in the regulator.
    logic decision;
    logic delayed;
    always_comb decision = offset_lsb - (real'(trim) - 32.0) + (cal ? 0.5 : 0.0) < 0.0;
    assign #(RECOVERY) delayed = decision;
    assign cmp = cal ? delayed : 1'b0;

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
    logic       last_cal;
    logic       last_ready;
    logic [5:0] last_trim;

    task automatic start_watch();
        hit_trim_cal_low = 1'b0;
        hit_trim_ready   = 1'b0;
        hit_cal_rise     = 1'b0;
        hit_ready_fall   = 1'b0;
        last_cal         = cal;
        last_ready       = ready;
        last_trim        = trim;
        watching         = 1'b1;
    endtask

    // Every change of an output is judged against the levels before it and
    // after it, so the order in which one edge updates them does not matter.
    always @(trim, cal, ready) begin
        if (watching) begin
            if (trim !== last_trim) begin
                if (last_cal !== 1'b1 || cal !== 1'b1)
                    hit_trim_cal_low = 1'b1;
                if (last_ready !== 1'b0 || ready !== 1'b0)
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

    // -------------------------------------------------------------------------
    // Forcing the registers
    // -------------------------------------------------------------------------

    // Both registers are forced bit by bit with constants: Icarus takes no
    // cast to the controller's own enum type from here, and it evaluates a
    // variable right-hand side of a force only once.
    task automatic force_phase(logic [2:0] value);
        if (value[0]) force dut.phase[0] = 1'b1; else force dut.phase[0] = 1'b0;
        if (value[1]) force dut.phase[1] = 1'b1; else force dut.phase[1] = 1'b0;
        if (value[2]) force dut.phase[2] = 1'b1; else force dut.phase[2] = 1'b0;
    endtask

    task automatic release_phase();
        release dut.phase[0];
        release dut.phase[1];
        release dut.phase[2];
    endtask

    task automatic force_count(logic [3:0] value);
        if (value[0]) force dut.count[0] = 1'b1; else force dut.count[0] = 1'b0;
        if (value[1]) force dut.count[1] = 1'b1; else force dut.count[1] = 1'b0;
        if (value[2]) force dut.count[2] = 1'b1; else force dut.count[2] = 1'b0;
        if (value[3]) force dut.count[3] = 1'b1; else force dut.count[3] = 1'b0;
    endtask

    task automatic release_count();
        release dut.count[0];
        release dut.count[1];
        release dut.count[2];
        release dut.count[3];
    endtask

    task automatic force_register(bit on_count, int value);
        if (on_count)
            force_count(4'(value));
        else
            force_phase(3'(value));
    endtask

    function automatic int register_value(bit on_count);
        if (on_count)
            return int'(dut.count);
        return int'(3'(dut.phase));
    endfunction

    task automatic release_register(bit on_count);
        if (on_count)
            release_count();
        else
            release_phase();
    endtask

    // -------------------------------------------------------------------------
    // One case
    // -------------------------------------------------------------------------

    function automatic real offset_for(int code);
        return real'(code - 32) + 0.3;
    endfunction

    task automatic fail(string message);
        failures++;
        $display("FAIL %s", message);
    endtask

    // Calibrates to CODE, upsets REGISTER with VALUE in the cycle that follows
    // edge UPSET_EDGE, and watches the outputs.
    task automatic run_case(int code, bit on_count, int value, int upset_edge, bit held);
        string name;
        string register_name;
        string kind;

        if (on_count) register_name = "count"; else register_name = "phase";
        if (held) kind = "held"; else kind = "set";
        name = $sformatf("code %0d, %s %0d after edge %0d, %s", code, register_name, value,
                         upset_edge, kind);
        offset_lsb = offset_for(code);

        // Reset, then release between edges
        @(negedge clk);
        bias_ok = 1'b0;
        repeat (3) @(negedge clk);
        if (cal !== 1'b1 || ready !== 1'b0 || trim !== 6'd32)
            fail({name, ": reset state wrong"});
        #(PERIOD / 4);
        edge_count    = 0;
        ready_rise_at = -1;
        bias_ok = 1'b1;

        // The normal sequence up to the edge before the upset
        wait (edge_count == CAL_FALL_EDGE);
        #(PERIOD / 4);
        if (cal !== 1'b0 || trim !== 6'(code))
            fail($sformatf("%s: cal %b trim %0d after the search", name, cal, trim));
        if (upset_edge > CAL_FALL_EDGE) begin
            wait (edge_count == upset_edge);
            #(PERIOD / 4);
        end
        if (cal !== 1'b0 || trim !== 6'(code) || ready !== (upset_edge >= READY_EDGE))
            fail($sformatf("%s: cal %b ready %b trim %0d before the upset",
                           name, cal, ready, trim));

        // A force that did not take would leave nothing to judge
        start_watch();
        force_register(on_count, value);
        #1ns;
        if (register_value(on_count) != value)
            fail($sformatf("%s: the register reads %0d under the force", name,
                           register_value(on_count)));
        if (held) begin
            #(PERIOD - 1ns);
        end else begin
            #(PERIOD / 2 - 1ns);
        end
        release_register(on_count);
        #1ns;
        if (!held && register_value(on_count) != value)
            fail($sformatf("%s: the register reads %0d after the release", name,
                           register_value(on_count)));

        repeat (WATCH_EDGES) @(posedge clk);
        #(PERIOD / 4);
        watching = 1'b0;

        cases++;
        trim_cal_low += hit_trim_cal_low;
        trim_ready   += hit_trim_ready;
        cal_rises    += hit_cal_rise;
        ready_falls  += hit_ready_fall;
        if (hit_trim_cal_low || hit_trim_ready || hit_cal_rise || hit_ready_fall) begin
            corruptions++;
            $display("CORRUPT %s: trim %0d cal %b ready %b", name, trim, cal, ready);
        end
        if (ready !== 1'b1) begin
            stuck++;
            $display("STUCK %s: ready %b at the end of the watch", name, ready);
        end else begin
            if (ready_rise_at < ready_first) ready_first = ready_rise_at;
            if (ready_rise_at > ready_last)  ready_last  = ready_rise_at;
        end
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    int codes[3] = '{20, 32, 44};

    initial begin
        en      = 1'b1;
        bias_ok = 1'b0;
        vin_ok  = 1'b1;
        ref_ok  = 1'b1;

        foreach (codes[i])
            for (int on_count = 0; on_count < 2; on_count++)
                for (int value = 0; value < (on_count ? 16 : 8); value++)
                    for (int upset_edge = CAL_FALL_EDGE;
                         upset_edge < READY_EDGE + READY_CYCLES; upset_edge++)
                        for (int held = 0; held < 2; held++)
                            run_case(codes[i], on_count[0], value, upset_edge, held[0]);

        $display("ready rose between edges %0d and %0d, %0d without an upset",
                 ready_first, ready_last, READY_EDGE);
        $display({"chertrim_cal_upset_tb: cases = %0d corruptions = %0d trim_cal_low = %0d",
                  " trim_ready = %0d cal_rises = %0d ready_falls = %0d stuck = %0d failures = %0d"},
                 cases, corruptions, trim_cal_low, trim_ready, cal_rises, ready_falls,
                 stuck, failures);
        if (corruptions != 0 || stuck != 0 || failures != 0)
            $fatal(1, "chertrim_cal_upset_tb failed");
        $finish;
    end

endmodule
