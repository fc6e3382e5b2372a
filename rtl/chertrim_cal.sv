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
    output logic       cal,
    output logic       ready,
    output logic [5:0] trim
);

    localparam logic [5:0] MID_SCALE    = 6'd32;
    localparam int         QUALIFY_LAST = 2;
    localparam int         SETTLE_LAST  = 4;
    localparam int         SEARCH_LAST  = 11;
    localparam int         CLOSE_LAST   = 5;

    typedef enum logic [2:0] {
        WAIT,
        SETTLE,
        SEARCH,
        CLOSE,
        READY
    } phase_t;

    // -------------------------------------------------------------------------
    // Reset and synchronisers
    // -------------------------------------------------------------------------

    logic       reset_request_n;
    logic [1:0] reset_sync;
    logic       reset_n;
    logic [1:0] supply_sync;

    assign reset_request_n = en & bias_ok;

    always_ff @(posedge clk or negedge reset_request_n) begin
        if (!reset_request_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Cleared by the raw request rather than reset_n, so that vin_ok and
    // ref_ok are synchronised while the reset itself is still being released.
    // vin_ok is judged against vref, so it means nothing until ref_ok is high.
    always_ff @(posedge clk or negedge reset_request_n) begin
        if (!reset_request_n)
            supply_sync <= 2'b00;
        else
            supply_sync <= {supply_sync[0], vin_ok & ref_ok};
    end

    // -------------------------------------------------------------------------
    // Sequencer and search register
    // -------------------------------------------------------------------------
    //
    // cal only falls and ready only rises, each cleared by the reset alone.
    // Once cal is low the search is over: the code is kept whatever the phase
    // and count registers read, and the close runs to ready. Once ready is
    // high the controller stays in READY until the reset. trim is written only
    // while cal is high and ready low. A phase or count that the legal
    // sequence never holds while cal is high restarts the calibration from
    // WAIT with trim at mid-scale, so no search continues from a wrong state.

    // Kept as written: FSM extraction would drop the unused codes and the
    // paths out of them, and might re-encode the register.
    (* fsm_encoding = "none" *)
    phase_t     phase;
    logic [3:0] count;
    logic [2:0] bit_index;
    logic [5:0] below_trial;
    logic       trial_ok;
    logic       calibrating_ok;

    // Two cycles per bit: the trial bit is set on one edge, decided two later
    assign bit_index = 3'd5 - 3'(count[3:1]);

    // In the search the trial bit is set and every bit below it is clear, so a
    // count that skipped or repeated a bit shows against trim.
    assign below_trial = (6'd1 << bit_index) - 6'd1;
    assign trial_ok    = count <= 4'(SEARCH_LAST) && trim[bit_index]
                         && (trim & below_trial) == 6'd0;

    always_comb begin
        case (phase)
            WAIT:    calibrating_ok = count <= 4'(QUALIFY_LAST) && trim == MID_SCALE;
            SETTLE:  calibrating_ok = count <= 4'(SETTLE_LAST) && trim == MID_SCALE;
            SEARCH:  calibrating_ok = trial_ok;
            default: calibrating_ok = 1'b0;
        endcase
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase <= WAIT;
            count <= '0;
            trim  <= MID_SCALE;
            cal   <= 1'b1;
            ready <= 1'b0;
        end else if (ready) begin
            // Left only by the reset
            phase <= READY;
            cal   <= 1'b0;
        end else if (!cal) begin
            // The close, whatever phase reads: ready waits for the soft start
            // to bring vout into its band
            if (count == 4'(CLOSE_LAST)) begin
                phase <= READY;
                ready <= 1'b1;
            end else begin
                phase <= CLOSE;
                count <= count + 4'd1;
            end
        end else if (!calibrating_ok) begin
            phase <= WAIT;
            count <= '0;
            trim  <= MID_SCALE;
        end else begin
            case (phase)
                // vin_ok can still read high for a comparator delay after the
                // reference arrives, so supply and reference must hold
                // together on three samples in a row.
                WAIT: begin
                    if (!supply_sync[1]) begin
                        count <= '0;
                    end else if (count == 4'(QUALIFY_LAST)) begin
                        phase <= SETTLE;
                        count <= '0;
                    end else begin
                        count <= count + 4'd1;
                    end
                end

                SETTLE: begin
                    if (count == 4'(SETTLE_LAST)) begin
                        phase <= SEARCH;
                        count <= '0;
                    end else begin
                        count <= count + 4'd1;
                    end
                end

                // The decision edge samples cmp directly. Near a zero residue
                // eo rests at the decision stage's trip, so the flop may sample a
                // slowly moving level; either decision is then within the
                // half-LSB residue, and the flop resolves long before the next
                // edge one microsecond later. A synchroniser flop would cost a
                // cycle of the comparator's recovery time at every decision.
                SEARCH: begin
                    if (count[0]) begin
                        if (cmp)
                            trim[bit_index] <= 1'b0;
                        if (bit_index != 3'd0)
                            trim[bit_index - 3'd1] <= 1'b1;
                    end

                    if (count == 4'(SEARCH_LAST)) begin
                        phase <= CLOSE;
                        cal   <= 1'b0;
                        count <= '0;
                    end else begin
                        count <= count + 4'd1;
                    end
                end

                // Handled above: CLOSE and READY hold cal low, and any other
                // value restarts the calibration
                default: ;
            endcase
        end
    end

endmodule
