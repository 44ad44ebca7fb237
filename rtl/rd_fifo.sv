// ----------------------------------------------------------------------------
// rd_fifo.sv : read FIFO from rclk to clk, byte pairs, Gray pointer
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module rd_fifo #(
    parameter int DEPTH_LOG2 = 2
) (
    // strobe domain, one word a rising edge, slip steady while a burst is
    // written, burst_rst_n low once before each burst
    input  logic                rclk,
    input  logic                rclk_rst_n,
    input  logic                burst_rst_n,
    input  logic [7:0]          wdata,
    input  logic [2:0]          slip,
    output logic                first_word,
    output logic [7:0]          slipped,
    output logic [7:0]          low_byte,

    // clk domain, one pair a cycle
    input  logic                clk,
    input  logic                rst_n,
    input  logic                flush,
    input  logic                pop,
    output logic [15:0]         rdata,
    output logic [DEPTH_LOG2:0] level,
    output logic                overflow
);

    localparam int DEPTH = 1 << DEPTH_LOG2;
    localparam int PTR   = DEPTH_LOG2 + 1;

    logic [15:0]    memory [DEPTH];
    logic [PTR-1:0] write_bin;
    logic [PTR-1:0] write_gray;
    logic [PTR-1:0] write_gray_meta;
    logic [PTR-1:0] write_gray_sync;
    logic [PTR-1:0] write_sync_bin;
    logic [PTR-1:0] read_bin;

    // ========================================================================
    // Write side, rclk
    // ========================================================================

    // Slip
    // Each word gives the burst byte that ends in it. At slip k that is the
    // last k samples of the word before and the first 8 - k of this one.
    logic [7:0]  previous;
    logic [14:0] joined;
    logic [10:0] shift4;
    logic [8:0]  shift2;

    assign joined  = {wdata, previous[7:1]};
    assign shift4  = slip[2] ? joined[10:0] : joined[14:4];
    assign shift2  = slip[1] ? shift4[8:0]  : shift4[10:2];
    assign slipped = slip[0] ? shift2[7:0]  : shift2[8:1];

    // Pairs
    // The first word of a burst holds the preamble, and its byte is dropped.
    // Burst bytes 2m and 2m+1 (words 2m+1 and 2m+2) form pair m. Each read
    // command clears in_burst while rclk is still, because rclk only runs
    // while the gate is open, so the next edge is word 0 even when an
    // earlier read got no burst.
    logic       in_burst;
    logic       pair_high;

    assign first_word = !in_burst;

    // D is burst_rst_n, high at every strobe edge, so no tie cell is needed.
    always_ff @(posedge rclk or negedge burst_rst_n) begin
        if (!burst_rst_n) in_burst <= 1'b0;
        else              in_burst <= burst_rst_n;
    end

    always_ff @(posedge rclk or negedge rclk_rst_n) begin
        if (!rclk_rst_n) begin
            previous  <= '0;
            low_byte  <= '0;
            pair_high <= 1'b0;
        end else begin
            previous  <= wdata;
            low_byte  <= slipped;
            pair_high <= in_burst && !pair_high;
        end
    end

    // The pointer steps once a pair and crosses as a single-bit Gray change.
    always_ff @(posedge rclk or negedge rclk_rst_n) begin
        if (!rclk_rst_n) begin
            write_bin  <= '0;
            write_gray <= '0;
        end else if (pair_high && !first_word) begin
            write_bin  <= write_bin + 1'b1;
            write_gray <= (write_bin + 1'b1) ^ ((write_bin + 1'b1) >> 1);
        end
    end

    // The pairs are reset too, because a flop without reset costs the routed
    // block a tie cell each.
    always_ff @(posedge rclk or negedge rclk_rst_n) begin
        if (!rclk_rst_n) begin
            for (int pair = 0; pair < DEPTH; pair++) memory[pair] <= '0;
        end else if (pair_high && !first_word) begin
            memory[write_bin[DEPTH_LOG2-1:0]] <= {slipped, low_byte};
        end
    end

    // ========================================================================
    // Read side, clk
    // ========================================================================

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            write_gray_meta <= '0;
            write_gray_sync <= '0;
        end else begin
            write_gray_meta <= write_gray;
            write_gray_sync <= write_gray_meta;
        end
    end

    always_comb begin
        write_sync_bin[PTR-1] = write_gray_sync[PTR-1];
        for (int i = PTR - 2; i >= 0; i--) begin
            write_sync_bin[i] = write_sync_bin[i+1] ^ write_gray_sync[i];
        end
    end

    assign rdata = memory[read_bin[DEPTH_LOG2-1:0]];
    assign level = write_sync_bin - read_bin;

    // The reader takes a pair a cycle as soon as it crosses, so the level it
    // sees stays at 1 or less while rclk and clk keep their 2:1 ratio, and up
    // to two more pairs can be in flight behind the synchroniser. A level
    // above DEPTH - 2 therefore means a pair may already be overwritten, and
    // it is kept as a sticky flag.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            read_bin <= '0;
            overflow <= 1'b0;
        end else if (flush) begin
            read_bin <= write_sync_bin;
            overflow <= 1'b0;
        end else begin
            read_bin <= read_bin + PTR'(pop);
            if (level > PTR'(DEPTH - 2)) overflow <= 1'b1;
        end
    end

endmodule
