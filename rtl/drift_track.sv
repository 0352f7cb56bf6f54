`timescale 1ns / 1ps

// Drift tracking. When the accumulator's integer stays within 2 LSB of the clamp for 64 cycles, the
// band steps by one away from that side and the accumulator moves by that boundary's hop size. A
// boundary crossed before hops by the accumulator difference learned at its last crossing, in
// tracking gear with the integral step raised up to 16 times and staged back one step per 8 cycles;
// a boundary never crossed hops by the band step counted at the search, in acquisition gear, and
// its entry is learned once tracking is set again. A hop needed past band 0 or 31 is reported.
module drift_track (
    input  logic        clk,
    input  logic        rst,
    input  logic        forget,
    input  logic        active,
    input  logic        tracking,
    input  logic [15:0] level,
    input  logic [1:0]  k,
    input  logic [4:0]  band,
    input  logic [3:0]  shift,
    input  logic [5:0]  band_step,
    output logic        hop,
    output logic        hop_up,
    output logic        hop_first,
    output logic [15:0] hop_level,
    output logic        rail,
    output logic [2:0]  boost
);

    localparam logic [5:0] NearLast   = 6'd63;
    localparam logic [5:0] NearMargin = 6'd2;
    localparam logic [5:0] WholeMax   = 6'd62;
    localparam logic [2:0] BoostMost  = 3'd4;
    localparam logic [2:0] StageLast  = 3'd7;

    localparam logic [1:0] Watch = 2'd0;
    localparam logic [1:0] Boost = 2'd1;
    localparam logic [1:0] Learn = 2'd2;

    logic [1:0]  phase;
    logic [5:0]  near_count;
    logic        near_high_last;
    logic [2:0]  stage_timer;
    logic        tracking_dropped;
    logic [4:0]  boundary;
    logic        boundary_up;
    logic [11:0] level_before;

    // hop sizes, 6 integer and 6 fraction bits, by boundary below band + 1
    logic [11:0] hop_size [31];
    logic [30:0] hop_known;

    logic [5:0]  whole;
    logic        near_low;
    logic        near_high;
    logic        at_rail;
    logic [4:0]  crossing;
    logic [15:0] hop_delta;
    logic [16:0] level_lowered;
    logic [16:0] level_raised;
    logic [12:0] moved;
    logic [11:0] learned;
    logic [3:0]  headroom;

    // near the clamp, k to 62 - k
    assign whole     = level[15:10];
    assign near_low  = whole <= {4'd0, k} + NearMargin;
    assign near_high = whole + NearMargin >= WholeMax - {4'd0, k};

    assign at_rail  = near_high ? band == 5'd31 : band == 5'd0;
    assign crossing = near_high ? band : band - 5'd1;

    // The integral step is 1 << shift, so a raised step is a larger shift, up to 15.
    assign headroom = 4'd15 - shift;

    // hop by the table, or by the counted band step
    assign hop_delta     = hop_known[crossing] ? {hop_size[crossing], 4'd0} : {band_step, 10'd0};
    assign level_lowered = {1'b0, level} - {1'b0, hop_delta};
    assign level_raised  = {1'b0, level} + {1'b0, hop_delta};

    // accumulator moved across the last hop, in the direction of an upward hop
    assign moved   = boundary_up ? {1'b0, level_before} - {1'b0, level[15:4]}
                                 : {1'b0, level[15:4]} - {1'b0, level_before};
    assign learned = moved[12] ? 12'd0 : moved[11:0];

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            phase            <= Watch;
            near_count       <= 6'd0;
            near_high_last   <= 1'b0;
            stage_timer      <= 3'd0;
            tracking_dropped <= 1'b0;
            boundary         <= 5'd0;
            boundary_up      <= 1'b0;
            level_before     <= 12'd0;
            hop_known        <= 31'd0;
            hop              <= 1'b0;
            hop_up           <= 1'b0;
            hop_first        <= 1'b0;
            hop_level        <= 16'd0;
            rail             <= 1'b0;
            boost            <= 3'd0;
            for (int i = 0; i < 31; i++) begin
                hop_size[i] <= 12'd0;
            end
        end else begin
            hop  <= 1'b0;
            rail <= 1'b0;

            if (forget) begin
                phase      <= Watch;
                near_count <= 6'd0;
                boost      <= 3'd0;
                hop_known  <= 31'd0;
            end else begin
                case (phase)
                    Watch: begin
                        if (!active || !(near_low || near_high) || near_high != near_high_last) begin
                            near_count <= 6'd0;
                        end else if (near_count != NearLast) begin
                            near_count <= near_count + 6'd1;
                        end else begin
                            near_count <= 6'd0;
                            if (at_rail) begin
                                rail <= 1'b1;
                            end else begin
                                hop          <= 1'b1;
                                hop_up       <= near_high;
                                hop_first    <= !hop_known[crossing];
                                hop_level    <= near_high ? (level_lowered[16] ? 16'd0 : level_lowered[15:0])
                                                          : (level_raised[16] ? 16'hffff : level_raised[15:0]);
                                boundary     <= crossing;
                                boundary_up  <= near_high;
                                level_before <= level[15:4];
                                stage_timer  <= 3'd0;
                                tracking_dropped <= 1'b0;
                                if (hop_known[crossing]) begin
                                    phase <= Boost;
                                    boost <= headroom > {1'b0, BoostMost} ? BoostMost : headroom[2:0];
                                end else begin
                                    phase <= Learn;
                                end
                            end
                        end
                        near_high_last <= near_high;
                    end

                    // raised integral staged back, then the boundary learned again
                    Boost: begin
                        if (boost == 3'd0) begin
                            hop_size[boundary] <= learned;
                            phase              <= Watch;
                        end else if (stage_timer == StageLast) begin
                            boost       <= boost - 3'd1;
                            stage_timer <= 3'd0;
                        end else begin
                            stage_timer <= stage_timer + 3'd1;
                        end
                    end

                    // a first crossing is learned when tracking is set again
                    Learn: begin
                        if (!tracking) begin
                            tracking_dropped <= 1'b1;
                        end else if (tracking_dropped) begin
                            hop_size[boundary]  <= learned;
                            hop_known[boundary] <= 1'b1;
                            phase               <= Watch;
                        end
                    end

                    default: phase <= Watch;
                endcase
            end
        end
    end

endmodule
