// Band search with each band's count read from a table
`timescale 1ns / 1ps

module band_search_tb;
    logic       clk_ref = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       window;
    logic       done;
    logic       cal_fail;
    logic [3:0] band;
    logic [8:0] counts [0:15];
    string      table_file;

    band_search #(.FIRST_SETTLE(4), .SETTLE(2), .WINDOW(4), .TIMEOUT(8)) dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .start(start),
        .window(window), .count_done(!window), .count(counts[band]),
        .done(done), .cal_fail(cal_fail), .band(band)
    );

    always #3.333 clk_ref = !clk_ref;

    initial begin
        if (!$value$plusargs("counts=%s", table_file)) $fatal(1, "no +counts= file");
        $readmemh(table_file, counts);
        repeat (3) @(posedge clk_ref);
        rst_n = 1'b1;
        @(posedge clk_ref);
        start <= 1'b1;
        @(posedge clk_ref);
        start <= 1'b0;
        fork
            begin
                @(posedge done);
                @(negedge clk_ref);
                $display("kept %0d cal_fail %0d", band, cal_fail);
            end
            begin
                repeat (2000) @(posedge clk_ref);
                $display("timeout");
            end
        join_any
        $finish;
    end
endmodule
