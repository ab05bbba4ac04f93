// Start-up and lock sequencer
`timescale 1ns / 1ps

module sequencer #(
    parameter int START_CYCLES  = 64,
    parameter int HOLD_SETTLE   = 128,
    parameter int LOCK_WAIT     = 1024,
    parameter int RETRIES       = 2
) (
    input  logic              clk_ref,
    input  logic              rst_n,

    input  logic              enable,
    input  logic              commit,
    input  logic              band_override,
    input  logic [3:0]        band_ovr,

    output logic              search_start,
    input  logic              search_done,
    input  logic              search_cal_fail,
    input  logic [3:0]        search_band,

    input  logic              lock,
    input  logic              lost,
    input  logic signed [7:0] running,

    output logic              en,
    output logic              hold,
    output logic              loop_closed,
    output logic [3:0]        band,
    output logic              cal_fail,
    output logic [3:0]        state
);

    localparam logic [3:0] OFF       = 4'd0;
    localparam logic [3:0] STARTING  = 4'd1;
    localparam logic [3:0] SEARCHING = 4'd2;
    localparam logic [3:0] SETTLING  = 4'd3;
    localparam logic [3:0] WAITING   = 4'd4;
    localparam logic [3:0] LOCKED    = 4'd5;
    localparam logic [3:0] FAILED    = 4'd6;

    localparam int LONGEST    = (HOLD_SETTLE > LOCK_WAIT) ? HOLD_SETTLE : LOCK_WAIT;
    localparam int TIMER_BITS = $clog2(LONGEST > START_CYCLES ? LONGEST : START_CYCLES);

    logic [TIMER_BITS-1:0] timer;
    logic [1:0]  retries;
    logic [3:0]  band_kept;
    logic        pending;

    assign en          = (state != OFF);
    assign loop_closed = (state == WAITING) || (state == LOCKED);
    assign hold        = !loop_closed;
    assign band        = (state == SEARCHING) ? search_band : band_kept;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state        <= OFF;
            timer        <= '0;
            retries      <= '0;
            band_kept    <= 4'd8;
            pending      <= 1'b0;
            search_start <= 1'b0;
            cal_fail     <= 1'b0;
        end else begin
            search_start <= 1'b0;

            if (!enable) begin
                state    <= OFF;
                pending  <= 1'b0;
                cal_fail <= 1'b0;
            end else begin
                case (state)
                    OFF: begin
                        // Bias and VCO start-up
                        timer <= TIMER_BITS'(START_CYCLES - 1);
                        state <= STARTING;
                    end

                    STARTING: begin
                        if (timer == 0) begin
                            retries <= '0;
                            if (band_override) begin
                                band_kept <= band_ovr;
                                timer     <= TIMER_BITS'(HOLD_SETTLE - 1);
                                state     <= SETTLING;
                            end else begin
                                search_start <= 1'b1;
                                state        <= SEARCHING;
                            end
                        end else begin
                            timer <= timer - 1'b1;
                        end
                    end

                    SEARCHING: begin
                        if (commit) pending <= 1'b1;
                        // A done in the cycle of the start pulse belongs to an abandoned search
                        if (search_done && !search_start) begin
                            if (pending || commit) begin
                                // A word committed during the search needs a search of its own
                                pending      <= 1'b0;
                                search_start <= 1'b1;
                            end else if (search_cal_fail) begin
                                cal_fail  <= 1'b1;
                                band_kept <= search_band;
                                state     <= FAILED;
                            end else begin
                                band_kept <= search_band;
                                timer     <= TIMER_BITS'(LOCK_WAIT - 1);
                                state     <= WAITING;
                            end
                        end
                    end

                    SETTLING: begin
                        if (timer == 0) begin
                            timer <= TIMER_BITS'(LOCK_WAIT - 1);
                            state <= WAITING;
                        end else begin
                            timer <= timer - 1'b1;
                        end
                    end

                    WAITING: begin
                        if (lock) begin
                            state <= LOCKED;
                        end else if (timer != 0) begin
                            timer <= timer - 1'b1;
                        end else if (band_override) begin
                            timer <= TIMER_BITS'(LOCK_WAIT - 1);
                        end else if (retries != 2'(RETRIES)) begin
                            // Step one band towards the sign of the running count, then close again
                            retries <= retries + 1'b1;
                            if (running < 0 && band_kept != 4'd15) band_kept <= band_kept + 1'b1;
                            if (running > 0 && band_kept != 4'd0)  band_kept <= band_kept - 1'b1;
                            timer <= TIMER_BITS'(HOLD_SETTLE - 1);
                            state <= SETTLING;
                        end else begin
                            cal_fail <= 1'b1;
                            state    <= FAILED;
                        end
                    end

                    LOCKED: begin
                        if (lost) begin
                            retries <= '0;
                            if (band_override) begin
                                timer <= TIMER_BITS'(HOLD_SETTLE - 1);
                                state <= SETTLING;
                            end else begin
                                search_start <= 1'b1;
                                state        <= SEARCHING;
                            end
                        end
                    end

                    default: ;
                endcase

                // Every commit starts over with a search at the new word
                if (commit && state != OFF && state != STARTING && state != SEARCHING) begin
                    retries  <= '0;
                    cal_fail <= 1'b0;
                    if (band_override) begin
                        band_kept <= band_ovr;
                        timer     <= TIMER_BITS'(HOLD_SETTLE - 1);
                        state     <= SETTLING;
                    end else begin
                        search_start <= 1'b1;
                        state        <= SEARCHING;
                    end
                end
            end
        end
    end

endmodule
