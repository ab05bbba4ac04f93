// Control and status registers
`timescale 1ns / 1ps

module registers #(
    parameter logic [23:0] FRAC_RESET = 24'hAAAAAB,
    parameter logic [4:0]  NINT_RESET = 5'd26,
    parameter logic [4:0]  NINT_MIN   = 5'd26,
    parameter logic [4:0]  NINT_MAX   = 5'd27
) (
    input  logic        clk_ref,
    input  logic        rst_n,

    input  logic [2:0]  addr,
    input  logic [7:0]  wdata,
    input  logic        wr,
    output logic [7:0]  rdata,

    input  logic        lock,
    input  logic        cal_fail,
    input  logic [3:0]  state,
    input  logic [3:0]  band,

    output logic        enable,
    output logic        band_override,
    output logic [3:0]  band_ovr,
    output logic        commit,
    output logic [23:0] frac,
    output logic [4:0]  nint,
    output logic        dither_en
);

    localparam logic [2:0] FRAC_LO  = 3'd0;
    localparam logic [2:0] FRAC_MID = 3'd1;
    localparam logic [2:0] FRAC_HI  = 3'd2;
    localparam logic [2:0] NINT     = 3'd3;
    localparam logic [2:0] CTRL     = 3'd4;
    localparam logic [2:0] BAND_OVR = 3'd5;
    localparam logic [2:0] STATUS   = 3'd6;
    localparam logic [2:0] BAND     = 3'd7;

    logic [23:0] frac_staged;
    logic [4:0]  nint_staged;
    logic        dither_staged;
    logic        range_error;
    logic        nint_valid;

    assign nint_valid = (wdata >= {3'b000, NINT_MIN}) && (wdata <= {3'b000, NINT_MAX});

    // Stage the word; apply it only on commit
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            frac_staged   <= FRAC_RESET;
            nint_staged   <= NINT_RESET;
            dither_staged <= 1'b0;
            frac          <= FRAC_RESET;
            nint          <= NINT_RESET;
            dither_en     <= 1'b0;
            enable        <= 1'b0;
            band_override <= 1'b0;
            band_ovr      <= 4'd0;
            commit        <= 1'b0;
            range_error   <= 1'b0;
        end else begin
            commit <= 1'b0;
            if (wr) begin
                case (addr)
                    FRAC_LO:  frac_staged[7:0]   <= wdata;
                    FRAC_MID: frac_staged[15:8]  <= wdata;
                    FRAC_HI:  frac_staged[23:16] <= wdata;
                    NINT: begin
                        // Refuse a ratio that would clock the divider domain past its constraint
                        if (nint_valid) nint_staged <= wdata[4:0];
                        else range_error <= 1'b1;
                    end
                    CTRL: begin
                        enable        <= wdata[0];
                        band_override <= wdata[1];
                        dither_staged <= wdata[2];
                        if (wdata[3]) begin
                            frac      <= frac_staged;
                            nint      <= nint_staged;
                            dither_en <= wdata[2];
                            commit    <= 1'b1;
                        end
                    end
                    BAND_OVR: band_ovr <= wdata[3:0];
                    STATUS:   if (wdata[2]) range_error <= 1'b0;
                    default: ;
                endcase
            end
        end
    end

    // Read back
    always_comb begin
        case (addr)
            FRAC_LO:  rdata = frac_staged[7:0];
            FRAC_MID: rdata = frac_staged[15:8];
            FRAC_HI:  rdata = frac_staged[23:16];
            NINT:     rdata = {3'b000, nint_staged};
            CTRL:     rdata = {4'b0000, 1'b0, dither_staged, band_override, enable};
            BAND_OVR: rdata = {4'b0000, band_ovr};
            STATUS:   rdata = {state, 1'b0, range_error, cal_fail, lock};
            default:  rdata = {4'b0000, band};
        endcase
    end

endmodule
