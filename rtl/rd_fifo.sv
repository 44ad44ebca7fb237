// ----------------------------------------------------------------------------
// rd_fifo.sv : read word FIFO from rclk to clk, Gray pointer
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module rd_fifo #(
    parameter int DEPTH_LOG2 = 3
) (
    // strobe domain, one word a rising edge, slip steady during a burst
    input  logic                rclk,
    input  logic                rclk_rst_n,
    input  logic [7:0]          wdata,
    input  logic [2:0]          slip,

    // clk domain, up to two words a cycle
    input  logic                clk,
    input  logic                rst_n,
    input  logic                flush,
    input  logic [1:0]          pop,
    output logic                head_odd,
    output logic [7:0]          rdata_even,
    output logic [7:0]          rdata_odd,
    output logic [DEPTH_LOG2:0] level,
    output logic                overflow
);

    localparam int DEPTH = 1 << DEPTH_LOG2;
    localparam int PTR   = DEPTH_LOG2 + 1;

    logic [7:0]            memory [DEPTH];
    logic [PTR-1:0]        write_bin;
    logic [PTR-1:0]        write_gray;
    logic [PTR-1:0]        write_gray_meta;
    logic [PTR-1:0]        write_gray_sync;
    logic [PTR-1:0]        write_sync_bin;
    logic [PTR-1:0]        read_bin;
    logic [DEPTH_LOG2-2:0] even_row;
    logic [DEPTH_LOG2-2:0] odd_row;

    // ========================================================================
    // Write side, rclk
    // ========================================================================

    // The write pointer is the only pointer that crosses, so it steps by
    // one word at a time and stays a single-bit Gray change.
    always_ff @(posedge rclk or negedge rclk_rst_n) begin
        if (!rclk_rst_n) begin
            write_bin  <= '0;
            write_gray <= '0;
        end else begin
            write_bin  <= write_bin + 1'b1;
            write_gray <= (write_bin + 1'b1) ^ ((write_bin + 1'b1) >> 1);
        end
    end

    // Slip
    // Each word is stored as the burst byte that ends in it. At slip k that
    // is the last k samples of the word before and the first 8 - k of this
    // one, so the first word of a burst, which holds the preamble, gives a
    // byte that the reader drops.
    logic [7:0]  previous;
    logic [14:0] joined;
    logic [10:0] shift4;
    logic [8:0]  shift2;
    logic [7:0]  slipped;

    assign joined  = {wdata, previous[7:1]};
    assign shift4  = slip[2] ? joined[10:0] : joined[14:4];
    assign shift2  = slip[1] ? shift4[8:0]  : shift4[10:2];
    assign slipped = slip[0] ? shift2[7:0]  : shift2[8:1];

    // The words are reset too, because a flop without reset costs the
    // routed block a tie cell each.
    always_ff @(posedge rclk or negedge rclk_rst_n) begin
        if (!rclk_rst_n) begin
            previous <= '0;
            for (int word = 0; word < DEPTH; word++) memory[word] <= '0;
        end else begin
            previous <= wdata;
            memory[write_bin[DEPTH_LOG2-1:0]] <= slipped;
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

    // Read ports
    // The two words at the head are always one even and one odd address,
    // so each port reads one half of the memory and the unpacker orders
    // them by head_odd.
    assign head_odd   = read_bin[0];
    assign even_row   = read_bin[DEPTH_LOG2-1:1] + (DEPTH_LOG2-1)'(read_bin[0]);
    assign odd_row    = read_bin[DEPTH_LOG2-1:1];
    assign rdata_even = memory[{even_row, 1'b0}];
    assign rdata_odd  = memory[{odd_row, 1'b1}];
    assign level      = write_sync_bin - read_bin;

    // The reader takes two words a cycle as soon as they cross, so the
    // level it sees stays at 3 or less while rclk and clk keep their 2:1
    // ratio, and up to four more words can be in flight behind the
    // synchroniser. A level above DEPTH - 4 therefore means a word may
    // already be overwritten, and it is kept as a sticky flag.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            read_bin <= '0;
            overflow <= 1'b0;
        end else if (flush) begin
            read_bin <= write_sync_bin;
            overflow <= 1'b0;
        end else begin
            read_bin <= read_bin + PTR'(pop);
            if (level > PTR'(DEPTH - 4)) overflow <= 1'b1;
        end
    end

endmodule
