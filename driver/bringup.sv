`timescale 1ns / 1ps

// Bring-up top for d_cosim (simulation only): pll_logic and a bus master that the C driver runs through
// DPI. On each rising refclk edge the master hands the last cycle's response to the driver and takes the
// strobe for the next cycle; the driver runs as a coroutine, so one call is one cycle of its sequence.
// The ports are one input and one output vector because vlnggen reorders separate ports.
module bringup (
    input  logic [23:0] inputs,
    output logic [27:0] outputs
);

    import "DPI-C" function void bringup_edge(
        input  int  straps,
        input  byte restart,
        input  byte pready,
        input  byte perr,
        input  int  prdata,
        output byte pwrite,
        output byte pread,
        output byte paddr,
        output int  pwdata,
        output byte done,
        output byte result
    );

    // inputs through the deck's inverters
    logic refclk;
    logic early;
    logic fbclk;
    logic por;

    assign refclk = ~inputs[0];
    assign early  = ~inputs[1];
    assign fbclk  = ~inputs[2];
    assign por    = inputs[3];

    // bus
    logic [3:0]  paddr;
    logic [15:0] pwdata;
    logic        pwrite;
    logic        pread;
    logic [15:0] prdata;
    logic        pready;
    logic        perr;

    // logic outputs
    logic [1:0] range;
    logic [4:0] band;
    logic [5:0] fine;
    logic       enable;
    logic [1:0] mod;
    logic [1:0] trim;
    logic       lock;
    logic       loss_of_lock;
    logic       cal_fail;
    logic       tracking;

    pll_logic logic_top (
        .refclk       (refclk),
        .fbclk        (fbclk),
        .early        (early),
        .por          (por),
        .paddr        (paddr),
        .pwdata       (pwdata),
        .pwrite       (pwrite),
        .pread        (pread),
        .prdata       (prdata),
        .pready       (pready),
        .perr         (perr),
        .range        (range),
        .band         (band),
        .fine         (fine),
        .enable       (enable),
        .mod          (mod),
        .trim         (trim),
        .lock         (lock),
        .loss_of_lock (loss_of_lock),
        .cal_fail     (cal_fail),
        .tracking     (tracking)
    );

    // bus master
    logic       restart;
    logic       driver_done;
    logic [1:0] driver_result;

    always_ff @(posedge refclk or posedge por) begin
        if (por) begin
            restart       <= 1'b1;
            pwrite        <= 1'b0;
            pread         <= 1'b0;
            paddr         <= 4'd0;
            pwdata        <= 16'd0;
            driver_done   <= 1'b0;
            driver_result <= 2'd0;
        end else begin
            // The DPI bytes carry a flag or a code in their low bits.
            /* verilator lint_off UNUSEDSIGNAL */
            byte write_strobe;
            byte read_strobe;
            byte address;
            int  data;
            byte done;
            byte result;
            /* verilator lint_on UNUSEDSIGNAL */

            // The driver starts with restart high, at the first edge after por falls.
            bringup_edge(int'(inputs), {7'd0, restart}, {7'd0, pready}, {7'd0, perr}, {16'd0, prdata},
                         write_strobe, read_strobe, address, data, done, result);
            restart       <= 1'b0;
            pwrite        <= write_strobe[0];
            pread         <= read_strobe[0];
            paddr         <= address[3:0];
            pwdata        <= data[15:0];
            driver_done   <= done[0];
            driver_result <= result[1:0];
        end
    end

    assign outputs = {3'd0, driver_result, driver_done, tracking, cal_fail, loss_of_lock, lock, trim, mod,
                      enable, fine, band, range};

endmodule
