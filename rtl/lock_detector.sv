// Lock and loss-of-lock detector
`timescale 1ns / 1ps

module lock_detector #(
    parameter int LOCK_CYCLES = 256,
    parameter int LOSS_WINDOW = 64,
    parameter int LOSS_LATE   = 4
) (
    input  logic              clk_ref,
    input  logic              rst_n,
    input  logic              enable,
    input  logic              late,
    input  logic [7:0]        div_count,

    output logic              lock,
    output logic              lost,
    output logic signed [7:0] running
);

    logic [7:0] ref_count;
    logic [7:0] difference;
    logic [7:0] baseline;
    logic [$clog2(LOCK_CYCLES)-1:0] timer;
    logic [$clog2(LOSS_WINDOW)-1:0] window;
    logic [2:0] late_count;
    logic       within_one, within_two;

    // Running clk_div minus clk_ref count since the loop was closed
    assign difference = div_count - ref_count;
    assign running    = $signed(difference - baseline);
    assign within_one = (running >= -8'sd1) && (running <= 8'sd1);
    assign within_two = (running >= -8'sd2) && (running <= 8'sd2);

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            ref_count  <= '0;
            baseline   <= '0;
            timer      <= '0;
            window     <= '0;
            late_count <= '0;
            lock       <= 1'b0;
            lost       <= 1'b0;
        end else begin
            ref_count <= ref_count + 1'b1;
            lost      <= 1'b0;

            if (!enable) begin
                baseline   <= difference;
                timer      <= '0;
                window     <= '0;
                late_count <= '0;
                lock       <= 1'b0;
            end else if (!lock) begin
                // Both the phase and the count must hold for the whole wait
                if (late || !within_one) begin
                    timer <= '0;
                end else if (timer == $bits(timer)'(LOCK_CYCLES - 1)) begin
                    lock       <= 1'b1;
                    window     <= '0;
                    late_count <= '0;
                end else begin
                    timer <= timer + 1'b1;
                end
            end else begin
                window <= window + 1'b1;
                if ((late && late_count == 3'(LOSS_LATE - 1)) || !within_two) begin
                    lock  <= 1'b0;
                    lost  <= 1'b1;
                    timer <= '0;
                end else if (window == $bits(window)'(LOSS_WINDOW - 1)) begin
                    late_count <= '0;
                end else if (late) begin
                    late_count <= late_count + 1'b1;
                end
            end
        end
    end

endmodule
