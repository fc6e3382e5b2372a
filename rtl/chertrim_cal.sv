// -----------------------------------------------------------------------------
// chertrim_cal.sv    Offset calibration controller, successive approximation
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module chertrim_cal (
    input  logic       clk,
    input  logic       en,
    input  logic       bias_ok,
    input  logic       vin_ok,
    input  logic       ref_ok,
    input  logic       cmp,
    input  logic       in_band,
    output logic       cal,
    output logic       ready,
    output logic [5:0] trim
);

    localparam logic [5:0] MID_SCALE    = 6'd32;
    localparam int         QUALIFY_LAST = 2;
    localparam int         SETTLE_LAST  = 4;
    localparam int         SEARCH_LAST  = 11;
    localparam int         CLOSE_LAST   = 5;

    // WAIT, SETTLE, SEARCH and CLOSE differ pairwise in two bits, so one upset
    // of the register before the search is done always reads as illegal.
    typedef enum logic [2:0] {
        WAIT   = 3'b000,
        SETTLE = 3'b011,
        SEARCH = 3'b101,
        CLOSE  = 3'b110,
        READY  = 3'b111
    } phase_t;

    function automatic logic majority(logic [2:0] votes);
        return (votes[0] & votes[1]) | (votes[0] & votes[2]) | (votes[1] & votes[2]);
    endfunction

    // -------------------------------------------------------------------------
    // Reset and synchronisers
    // -------------------------------------------------------------------------

    // Every flop is cleared by the raw request. While reset_sync reads low,
    // each flop's next state is its reset state, so a release close to a clock
    // edge upsets nothing. reset_sync is read in WAIT alone, so that an upset
    // of it later in the sequence goes unseen.
    //
    // Each asynchronous input passes a single flop. At 1 MHz a metastable
    // flop has most of a microsecond to resolve before the next edge takes
    // its value, and a second flop would add a cycle to each end of the
    // start-up.
    logic       reset_request_n;
    logic       reset_sync;
    logic       supply_sync;
    logic [2:0] band_sync;
    logic       released;
    logic       supply_good;
    logic       band_good;

    assign reset_request_n = en & bias_ok;

    // vin_ok is judged against vref, so it means nothing until ref_ok is high
    always_ff @(posedge clk or negedge reset_request_n) begin
        if (!reset_request_n) begin
            reset_sync  <= 1'b0;
            supply_sync <= 1'b0;
        end else begin
            reset_sync  <= 1'b1;
            supply_sync <= vin_ok & ref_ok;
        end
    end

    // in_band through three flops and a vote, so that one upset cannot raise
    // ready early
    for (genvar copy = 0; copy < 3; copy++) begin : band_chain
        (* keep *)
        always_ff @(posedge clk or negedge reset_request_n) begin
            if (!reset_request_n)
                band_sync[copy] <= 1'b0;
            else
                band_sync[copy] <= in_band;
        end
    end

    assign released    = reset_sync;
    assign supply_good = supply_sync;
    assign band_good   = majority(band_sync);

    // -------------------------------------------------------------------------
    // State
    // -------------------------------------------------------------------------

    // Kept as written: FSM extraction would drop the unused codes and the
    // paths out of them, and might re-encode the register.
    (* fsm_encoding = "none" *)
    phase_t          phase;
    logic [3:0]      count;
    logic            count_parity;
    logic [2:0]      done_copies;
    logic [2:0]      ready_copies;
    logic [2:0][5:0] trim_copies;
    logic            search_done;
    logic            ready_vote;

    assign search_done = majority(done_copies);
    assign ready_vote  = majority(ready_copies);

    assign trim = (trim_copies[0] & trim_copies[1]) | (trim_copies[0] & trim_copies[2])
                | (trim_copies[1] & trim_copies[2]);

    assign cal   = !search_done;
    assign ready = search_done & ready_vote;

    // -------------------------------------------------------------------------
    // Legal states before the search is done
    // -------------------------------------------------------------------------

    logic [2:0] bit_index;
    logic       deciding;
    logic [5:0] below_trial;
    logic       trial_ok;
    logic       phase_ok;
    logic       calibrating_ok;

    // Two cycles per bit: the trial bit is set on one edge, decided two later
    assign bit_index = 3'd5 - 3'(count[3:1]);
    assign deciding  = count[0];

    // In the search the trial bit is set and every bit below it is clear, so a
    // count that skipped or repeated a bit shows against trim.
    assign below_trial = (6'd1 << bit_index) - 6'd1;
    assign trial_ok    = count <= 4'(SEARCH_LAST) && trim[bit_index]
                         && (trim & below_trial) == 6'd0;

    // A fall of vin_ok or ref_ok restarts the settle and the search
    always_comb begin
        case (phase)
            WAIT:    phase_ok = count <= 4'(QUALIFY_LAST) && trim == MID_SCALE;
            SETTLE:  phase_ok = count <= 4'(SETTLE_LAST) && trim == MID_SCALE && supply_good;
            SEARCH:  phase_ok = trial_ok && supply_good;
            default: phase_ok = 1'b0;
        endcase
    end

    // The parity catches a flip of count[0] in the search, which would decide
    // a bit one cycle after its trial, before the comparator has recovered.
    assign calibrating_ok = phase_ok && (^count == count_parity);

    // -------------------------------------------------------------------------
    // Next state
    // -------------------------------------------------------------------------

    phase_t     phase_next;
    logic [3:0] count_next;
    logic [5:0] trim_next;
    logic       done_next;
    logic       ready_next;
    logic       close_over;

    assign close_over = count >= 4'(CLOSE_LAST);

    always_comb begin
        phase_next = phase;
        count_next = count;
        trim_next  = trim;
        done_next  = search_done;
        ready_next = 1'b0;

        if (search_done) begin
            // Close, then READY until the reset. An out-of-range count ends
            // the close, and ready still waits for in_band.
            if (close_over)
                count_next = 4'(CLOSE_LAST);
            else
                count_next = count + 4'd1;
            ready_next = ready_vote | (close_over & band_good);
            if (ready_next)
                phase_next = READY;
            else
                phase_next = CLOSE;
        end else if (!calibrating_ok) begin
            phase_next = WAIT;
            count_next = '0;
            trim_next  = MID_SCALE;
        end else begin
            case (phase)
                // vin_ok can still read high for a comparator delay after the
                // reference arrives, so supply and reference must hold
                // together on three samples in a row.
                WAIT: begin
                    if (!released || !supply_good) begin
                        count_next = '0;
                    end else if (count == 4'(QUALIFY_LAST)) begin
                        phase_next = SETTLE;
                        count_next = '0;
                    end else begin
                        count_next = count + 4'd1;
                    end
                end

                SETTLE: begin
                    if (count == 4'(SETTLE_LAST)) begin
                        phase_next = SEARCH;
                        count_next = '0;
                    end else begin
                        count_next = count + 4'd1;
                    end
                end

                // The decision edge samples cmp directly. Near a zero residue
                // eo rests at the decision stage's trip, so the flop may sample a
                // slowly moving level; either decision is then within the
                // half-LSB residue, and the flop resolves long before the next
                // edge one microsecond later. A synchroniser flop would cost a
                // cycle of the comparator's recovery time at every decision.
                SEARCH: begin
                    if (deciding) begin
                        if (cmp)
                            trim_next[bit_index] = 1'b0;
                        if (bit_index != 3'd0)
                            trim_next[bit_index - 3'd1] = 1'b1;
                    end

                    if (count == 4'(SEARCH_LAST)) begin
                        phase_next = CLOSE;
                        count_next = '0;
                        done_next  = 1'b1;
                    end else begin
                        count_next = count + 4'd1;
                    end
                end

                default: ;
            endcase
        end
    end

    // -------------------------------------------------------------------------
    // Registers
    // -------------------------------------------------------------------------

    always_ff @(posedge clk or negedge reset_request_n) begin
        if (!reset_request_n) begin
            phase        <= WAIT;
            count        <= '0;
            count_parity <= 1'b0;
        end else begin
            phase        <= phase_next;
            count        <= count_next;
            count_parity <= ^count_next;
        end
    end

    // Each copy is refreshed from the vote, so an upset lasts one cycle at
    // most. The attribute keeps Yosys from merging the copies, whose inputs
    // are the same nets.
    for (genvar copy = 0; copy < 3; copy++) begin : held_copy
        (* keep *)
        always_ff @(posedge clk or negedge reset_request_n) begin
            if (!reset_request_n) begin
                done_copies[copy]  <= 1'b0;
                ready_copies[copy] <= 1'b0;
                trim_copies[copy]  <= MID_SCALE;
            end else begin
                done_copies[copy]  <= done_next;
                ready_copies[copy] <= ready_next;
                trim_copies[copy]  <= trim_next;
            end
        end
    end

endmodule
