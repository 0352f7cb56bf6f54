`timescale 1ns / 1ps

// Register block on the reference-clocked bus. A strobe is answered on the next cycle with pready,
// and perr with it when the access is refused: reads of an unmapped address, writes of an unmapped or
// read-only address, and writes of an illegal value, none of which changes anything. Writes of
// CTRL's start and stop bits and of DIVIDE also leave a one-cycle pulse for the sequencer.
module regs (
    input  logic        clk,
    input  logic        rst,
    input  logic [3:0]  paddr,
    // reserved bits of a write are ignored
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [15:0] pwdata,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic        pwrite,
    input  logic        pread,
    output logic [15:0] prdata,
    output logic        pready,
    output logic        perr,
    input  logic        lock,
    input  logic        loss_of_lock,
    input  logic        cal_fail,
    input  logic        busy,
    input  logic        tracking,
    input  logic [3:0]  state,
    input  logic [1:0]  code_range,
    input  logic [4:0]  code_band,
    input  logic [5:0]  code_fine,
    output logic        start,
    output logic        stop,
    output logic        divide_written,
    output logic        manual,
    output logic        range_fixed,
    output logic        drift,
    output logic [1:0]  mod,
    output logic [9:0]  win_range,
    output logic [9:0]  win_band,
    output logic [9:0]  win_fine,
    output logic [9:0]  win_fine_last,
    output logic [1:0]  k,
    output logic [3:0]  shift_acq,
    output logic [3:0]  shift_trk,
    output logic [1:0]  trim,
    output logic [5:0]  margin,
    output logic [1:0]  manual_range,
    output logic [4:0]  manual_band,
    output logic [5:0]  manual_fine
);

    localparam logic [3:0] AddrCtrl        = 4'h0;
    localparam logic [3:0] AddrDivide      = 4'h1;
    localparam logic [3:0] AddrWinRange    = 4'h2;
    localparam logic [3:0] AddrWinBand     = 4'h3;
    localparam logic [3:0] AddrWinFine     = 4'h4;
    localparam logic [3:0] AddrWinFineLast = 4'h5;
    localparam logic [3:0] AddrGain        = 4'h6;
    localparam logic [3:0] AddrMargin      = 4'h7;
    localparam logic [3:0] AddrManual      = 4'h8;
    localparam logic [3:0] AddrStatus      = 4'h9;
    localparam logic [3:0] AddrCodes       = 4'hA;
    localparam logic [3:0] AddrId          = 4'hF;

    localparam logic [15:0] IdValue = 16'h5C10;

    logic [4:0]  divide;
    logic        ctrl_legal;
    logic        divide_legal;
    logic        window_legal;
    logic        gain_legal;
    logic        margin_legal;
    logic        write_legal;
    logic        read_mapped;
    logic [15:0] read_value;

    // div58 modulus N/2 - 5, from an even N of 10 to 16
    assign mod = divide[2:1] + 2'd3;

    // write legality by register
    assign divide_legal = !pwdata[0] && pwdata[4:0] >= 5'd10 && pwdata[4:0] <= 5'd16;
    assign window_legal = pwdata[9:0] != 10'd0;
    assign gain_legal   = pwdata[1:0] != 2'd0 && pwdata[5:2] > pwdata[9:6];
    assign margin_legal = pwdata[5:0] != 6'd0 && pwdata[5:0] <= 6'd24;
    assign ctrl_legal   = !(pwdata[0] && pwdata[1]);

    always_comb begin
        case (paddr)
            AddrCtrl:        write_legal = ctrl_legal;
            AddrDivide:      write_legal = divide_legal;
            AddrWinRange,
            AddrWinBand,
            AddrWinFine,
            AddrWinFineLast: write_legal = window_legal;
            AddrGain:        write_legal = gain_legal;
            AddrMargin:      write_legal = margin_legal;
            AddrManual:      write_legal = 1'b1;
            default:         write_legal = 1'b0;
        endcase
    end

    // read mux
    always_comb begin
        read_mapped = 1'b1;
        case (paddr)
            AddrCtrl:        read_value = {11'd0, drift, range_fixed, manual, 2'b00};
            AddrDivide:      read_value = {11'd0, divide};
            AddrWinRange:    read_value = {6'd0, win_range};
            AddrWinBand:     read_value = {6'd0, win_band};
            AddrWinFine:     read_value = {6'd0, win_fine};
            AddrWinFineLast: read_value = {6'd0, win_fine_last};
            AddrGain:        read_value = {4'd0, trim, shift_trk, shift_acq, k};
            AddrMargin:      read_value = {10'd0, margin};
            AddrManual:      read_value = {3'd0, manual_fine, manual_band, manual_range};
            AddrStatus:      read_value = {7'd0, state, tracking, busy, cal_fail, loss_of_lock, lock};
            AddrCodes:       read_value = {3'd0, code_fine, code_band, code_range};
            AddrId:          read_value = IdValue;
            default: begin
                read_value  = 16'd0;
                read_mapped = 1'b0;
            end
        endcase
    end

    // response and pulses
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            prdata         <= 16'd0;
            pready         <= 1'b0;
            perr           <= 1'b0;
            start          <= 1'b0;
            stop           <= 1'b0;
            divide_written <= 1'b0;
        end else begin
            prdata         <= 16'd0;
            pready         <= pwrite || pread;
            perr           <= 1'b0;
            start          <= 1'b0;
            stop           <= 1'b0;
            divide_written <= 1'b0;
            if (pwrite) begin
                perr <= !write_legal;
                if (write_legal && paddr == AddrCtrl) begin
                    start <= pwdata[0];
                    stop  <= pwdata[1];
                end
                if (write_legal && paddr == AddrDivide) begin
                    divide_written <= 1'b1;
                end
            end else if (pread) begin
                perr   <= !read_mapped;
                prdata <= read_value;
            end
        end
    end

    // stored fields
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            manual        <= 1'b0;
            range_fixed   <= 1'b0;
            drift         <= 1'b1;
            divide        <= 5'd16;
            win_range     <= 10'd128;
            win_band      <= 10'd256;
            win_fine      <= 10'd256;
            win_fine_last <= 10'd512;
            k             <= 2'd2;
            shift_acq     <= 4'd8;
            shift_trk     <= 4'd2;
            trim          <= 2'd1;
            margin        <= 6'd7;
            manual_range  <= 2'd1;
            manual_band   <= 5'd16;
            manual_fine   <= 6'd32;
        end else if (pwrite && write_legal) begin
            case (paddr)
                AddrCtrl: begin
                    manual      <= pwdata[2];
                    range_fixed <= pwdata[3];
                    drift       <= pwdata[4];
                end
                AddrDivide:      divide        <= pwdata[4:0];
                AddrWinRange:    win_range     <= pwdata[9:0];
                AddrWinBand:     win_band      <= pwdata[9:0];
                AddrWinFine:     win_fine      <= pwdata[9:0];
                AddrWinFineLast: win_fine_last <= pwdata[9:0];
                AddrGain: begin
                    k         <= pwdata[1:0];
                    shift_acq <= pwdata[5:2];
                    shift_trk <= pwdata[9:6];
                    trim      <= pwdata[11:10];
                end
                AddrMargin:      margin <= pwdata[5:0];
                AddrManual: begin
                    manual_range <= pwdata[1:0];
                    manual_band  <= pwdata[6:2];
                    manual_fine  <= pwdata[12:7];
                end
                default: ;
            endcase
        end
    end

endmodule
