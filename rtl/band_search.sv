// VCO band search
`timescale 1ns / 1ps

module band_search #(
    parameter int          FIRST_SETTLE = 128,
    parameter int          SETTLE       = 16,
    parameter int          WINDOW       = 256,
    parameter int          TIMEOUT      = 64,
    parameter logic [8:0]  TARGET       = 9'd256,
    parameter logic [8:0]  REACH        = 9'd3
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       start,

    output logic       window,
    input  logic       count_done,
    input  logic [8:0] count,

    output logic       done,
    output logic       cal_fail,
    output logic [3:0] band
);

    typedef enum logic [2:0] {IDLE, SETTLING, COUNTING, COLLECTING, DECIDING} state_t;

    localparam int LONGEST    = (FIRST_SETTLE > WINDOW) ? FIRST_SETTLE : WINDOW;
    localparam int TIMER_BITS = $clog2(LONGEST);

    state_t      state;
    logic [TIMER_BITS-1:0] timer;
    logic [1:0]  bit_index;
    logic        bits_done;
    logic        started;
    logic [8:0]  measured;

    // Counts of the two bands either side of the target
    logic        below_valid, above_valid;
    logic [3:0]  below_band, above_band;
    logic [8:0]  below_count, above_count;
    logic [8:0]  below_error, above_error;
    logic [3:0]  kept;

    assign below_error = TARGET - below_count;
    assign above_error = above_count - TARGET;
    assign kept = (measured < TARGET) ? band : (band & ~(4'd1 << bit_index));

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            timer       <= '0;
            bit_index   <= 2'd3;
            bits_done   <= 1'b0;
            started     <= 1'b0;
            measured    <= '0;
            below_valid <= 1'b0;
            above_valid <= 1'b0;
            below_band  <= 4'd0;
            above_band  <= 4'd0;
            below_count <= '0;
            above_count <= '0;
            window      <= 1'b0;
            done        <= 1'b0;
            cal_fail    <= 1'b0;
            band        <= 4'd8;
        end else if (start) begin
            // Start over from any state, so a search left running never reports late
            done        <= 1'b0;
            cal_fail    <= 1'b0;
            window      <= 1'b0;
            bit_index   <= 2'd3;
            bits_done   <= 1'b0;
            below_valid <= 1'b0;
            above_valid <= 1'b0;
            band        <= 4'd8;
            // vctrl must first relax to vmid through R1 and C1
            timer       <= TIMER_BITS'(FIRST_SETTLE - 1);
            state       <= SETTLING;
        end else begin
            done <= 1'b0;
            case (state)
                SETTLING: begin
                    if (timer == 0) begin
                        window  <= 1'b1;
                        started <= 1'b0;
                        timer   <= TIMER_BITS'(WINDOW - 1);
                        state   <= COUNTING;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                COUNTING: begin
                    // The divider side clears its done flag when it sees the window open
                    if (!count_done) started <= 1'b1;
                    if (timer == 0) begin
                        window <= 1'b0;
                        timer  <= TIMER_BITS'(TIMEOUT - 1);
                        state  <= COLLECTING;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                COLLECTING: begin
                    // A count that never comes back reads as zero
                    if (started && count_done) begin
                        measured <= count;
                        state    <= DECIDING;
                    end else if (timer == 0) begin
                        measured <= '0;
                        state    <= DECIDING;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                DECIDING: begin
                    // Record the band on its side of the target
                    if (measured < TARGET) begin
                        if (!below_valid || band >= below_band) begin
                            below_valid <= 1'b1;
                            below_band  <= band;
                            below_count <= measured;
                        end
                    end else begin
                        if (!above_valid || band <= above_band) begin
                            above_valid <= 1'b1;
                            above_band  <= band;
                            above_count <= measured;
                        end
                    end

                    if (!bits_done) begin
                        // Successive approximation, highest band counting below the target
                        if (bit_index != 0) begin
                            bit_index <= bit_index - 1'b1;
                            band      <= kept | (4'd1 << (bit_index - 1'b1));
                            timer     <= TIMER_BITS'(SETTLE - 1);
                            state     <= SETTLING;
                        end else begin
                            bits_done <= 1'b1;
                            if (kept == 4'd0 && !(measured < TARGET)) begin
                                // Band 0 itself was never counted
                                band  <= 4'd0;
                                timer <= TIMER_BITS'(SETTLE - 1);
                                state <= SETTLING;
                            end else begin
                                state <= DECIDING;
                            end
                        end
                    end else begin
                        // Keep whichever of the two neighbours counts nearer the target. A tie
                        // goes to the band above, since a band reaches less far up than down.
                        state <= IDLE;
                        done  <= 1'b1;
                        if (below_valid && (!above_valid || below_error < above_error)) begin
                            band     <= below_band;
                            cal_fail <= below_error > REACH;
                        end else begin
                            band     <= above_band;
                            cal_fail <= above_error > REACH;
                        end
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
