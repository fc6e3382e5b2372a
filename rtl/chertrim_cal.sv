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

    phase_t     phase;
    logic [3:0] count;
    logic [2:0] bit_index;

    // Two cycles per bit: the trial bit is set on one edge, decided two later
    assign bit_index = 3'd5 - 3'(count[3:1]);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase <= WAIT;
            count <= '0;
            trim  <= MID_SCALE;
            cal   <= 1'b1;
            ready <= 1'b0;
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

                SEARCH: begin
                    // cmp is taken straight into trim at the decision edge.
                    // It has been stable for over a cycle, so no synchroniser.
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

                // ready waits for the soft start to bring vout into its band
                CLOSE: begin
                    if (count == 4'(CLOSE_LAST)) begin
                        phase <= READY;
                        ready <= 1'b1;
                    end else begin
                        count <= count + 4'd1;
                    end
                end

                READY: ;

                default: phase <= WAIT;
            endcase
        end
    end

endmodule
