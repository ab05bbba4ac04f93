// PLL calibration and lock control
`timescale 1ns / 1ps

module pll_ctrl #(
    // vctrl reaches vmid within 10 mV after 98 cycles at the slow corner, from either rail
    parameter int FIRST_SETTLE = 128,
    parameter int START_CYCLES = 64,
    // A loop railed 3 MHz short keeps late low for about 400 cycles after each slip, so
    // lock waits 512 cycles rather than 256 to avoid declaring it locked
    parameter int LOCK_CYCLES  = 512,
    parameter logic [23:0] FRAC_RESET = 24'hAAAAAB,
    parameter logic [4:0]  NINT_RESET = 5'd26
) (
    input  logic       clk_ref,
    input  logic       clk_div,
    input  logic       rst_n,
    input  logic       late,

    input  logic [2:0] addr,
    input  logic [7:0] wdata,
    input  logic       wr,
    output logic [7:0] rdata,

    output logic [3:0] band,
    output logic       hold,
    output logic       en,
    output logic [3:0] p
);

    // Reset, asserted at once and released through two flops of each clock
    logic rst_ref_meta, rst_ref_n;
    logic rst_div_meta, rst_div_n;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) {rst_ref_n, rst_ref_meta} <= 2'b00;
        else        {rst_ref_n, rst_ref_meta} <= {rst_ref_meta, 1'b1};
    end

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) {rst_div_n, rst_div_meta} <= 2'b00;
        else        {rst_div_n, rst_div_meta} <= {rst_div_meta, 1'b1};
    end

    // Reference domain
    logic        enable, band_override, commit, dither_en;
    logic [3:0]  band_ovr;
    logic [23:0] frac;
    logic [4:0]  nint;
    logic        lock, lost, loop_closed, cal_fail;
    logic [3:0]  state;
    logic signed [7:0] running;
    logic        search_start, search_done, search_cal_fail;
    logic [3:0]  search_band;
    logic        window, count_done_sync;
    logic [8:0]  count_div;
    logic        late_meta, late_sync;
    logic [7:0]  div_count;

    registers #(.FRAC_RESET(FRAC_RESET), .NINT_RESET(NINT_RESET)) u_registers (
        .clk_ref, .rst_n(rst_ref_n),
        .addr, .wdata, .wr, .rdata,
        .lock, .cal_fail, .state, .band,
        .enable, .band_override, .band_ovr, .commit,
        .frac, .nint, .dither_en
    );

    sequencer #(.START_CYCLES(START_CYCLES), .HOLD_SETTLE(FIRST_SETTLE)) u_sequencer (
        .clk_ref, .rst_n(rst_ref_n),
        .enable, .commit, .band_override, .band_ovr,
        .search_start, .search_done, .search_cal_fail, .search_band,
        .lock, .lost, .running,
        .en, .hold, .loop_closed, .band, .cal_fail, .state
    );

    band_search #(.FIRST_SETTLE(FIRST_SETTLE)) u_band_search (
        .clk_ref, .rst_n(rst_ref_n), .start(search_start),
        .window, .count_done(count_done_sync), .count(count_div),
        .done(search_done), .cal_fail(search_cal_fail), .band(search_band)
    );

    lock_detector #(.LOCK_CYCLES(LOCK_CYCLES)) u_lock_detector (
        .clk_ref, .rst_n(rst_ref_n), .enable(loop_closed), .late(late_sync), .div_count,
        .lock, .lost, .running
    );

    // Synchronise late from the phase detector
    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) {late_sync, late_meta} <= 2'b00;
        else            {late_sync, late_meta} <= {late_meta, late};
    end

    // Word handshake towards the divider domain
    logic [29:0] word_ref, word_div;
    logic        word_pending, request, acknowledge_meta, acknowledge_sync;
    logic        request_meta, request_sync, request_seen;

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            word_ref         <= {1'b0, NINT_RESET, FRAC_RESET};
            word_pending     <= 1'b0;
            request          <= 1'b0;
            acknowledge_meta <= 1'b0;
            acknowledge_sync <= 1'b0;
        end else begin
            acknowledge_meta <= request_seen;
            acknowledge_sync <= acknowledge_meta;
            if (commit) word_pending <= 1'b1;
            // Change the word only while the divider side is not taking it
            if ((word_pending || commit) && request == acknowledge_sync) begin
                word_ref     <= {dither_en, nint, frac};
                request      <= ~request;
                word_pending <= 1'b0;
            end
        end
    end

    // Divider domain: take the word, count the window, run the lock counter
    logic       window_meta, window_sync, window_last;
    logic [8:0] count_run;
    logic       count_done;
    logic [7:0] gray_binary, gray_next, div_gray;

    always_ff @(posedge clk_div or negedge rst_div_n) begin
        if (!rst_div_n) begin
            request_meta <= 1'b0;
            request_sync <= 1'b0;
            request_seen <= 1'b0;
            word_div     <= {1'b0, NINT_RESET, FRAC_RESET};
        end else begin
            request_meta <= request;
            request_sync <= request_meta;
            if (request_sync != request_seen) begin
                word_div     <= word_ref;
                request_seen <= request_sync;
            end
        end
    end

    always_ff @(posedge clk_div or negedge rst_div_n) begin
        if (!rst_div_n) begin
            window_meta <= 1'b0;
            window_sync <= 1'b0;
            window_last <= 1'b0;
            count_run   <= '0;
            count_div   <= '0;
            count_done  <= 1'b0;
        end else begin
            window_meta <= window;
            window_sync <= window_meta;
            window_last <= window_sync;
            if (window_sync && !window_last) begin
                count_run  <= 9'd1;
                count_done <= 1'b0;
            end else if (window_sync && count_run != 9'h1FF) begin
                count_run <= count_run + 1'b1;
            end
            // Hand the count back once the window has closed
            if (!window_sync && window_last) begin
                count_div  <= count_run;
                count_done <= 1'b1;
            end
        end
    end

    assign gray_next = gray_binary + 1'b1;

    always_ff @(posedge clk_div or negedge rst_div_n) begin
        if (!rst_div_n) begin
            gray_binary <= '0;
            div_gray    <= '0;
        end else begin
            gray_binary <= gray_next;
            div_gray    <= gray_next ^ (gray_next >> 1);
        end
    end

    // Count handshake and lock counter back into the reference domain
    logic       done_meta;
    logic [7:0] gray_meta, gray_sync;

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) {count_done_sync, done_meta} <= 2'b00;
        else            {count_done_sync, done_meta} <= {done_meta, count_done};
    end

    // Sample the Gray count mid-cycle, where a divider edge of a locked loop never falls
    always_ff @(negedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) gray_meta <= '0;
        else            gray_meta <= div_gray;
    end

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) gray_sync <= '0;
        else            gray_sync <= gray_meta;
    end

    always_comb begin
        div_count[7] = gray_sync[7];
        for (int i = 6; i >= 0; i--) div_count[i] = div_count[i + 1] ^ gray_sync[i];
    end

    // MASH, updated only through the handshake
    logic signed [3:0] y;

    mash111 u_mash (
        .clk_div, .rst_n(rst_div_n),
        .frac(word_div[23:0]), .nint(word_div[28:24]), .dither_en(word_div[29]),
        .y, .p
    );

endmodule
