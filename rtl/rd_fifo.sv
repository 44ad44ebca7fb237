// ----------------------------------------------------------------------------
// rd_fifo.sv : read word FIFO from rclk to clk, Gray pointer
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module rd_fifo #(
    parameter int DEPTH_LOG2 = 4
) (
    // strobe domain, one word a rising edge
    input  logic       rclk,
    input  logic       rclk_rst_n,
    input  logic [7:0] wdata,

    // clk domain, up to two words a cycle
    input  logic       clk,
    input  logic       rst_n,
    input  logic       flush,
    input  logic [1:0] pop,
    output logic [7:0] rdata0,
    output logic [7:0] rdata1,
    output logic [DEPTH_LOG2:0] level,
    output logic       overflow
);

    localparam int DEPTH = 1 << DEPTH_LOG2;
    localparam int PTR   = DEPTH_LOG2 + 1;

    logic [7:0]     memory [DEPTH];
    logic [PTR-1:0] write_bin;
    logic [PTR-1:0] write_gray;
    logic [PTR-1:0] write_gray_meta;
    logic [PTR-1:0] write_gray_sync;
    logic [PTR-1:0] write_sync_bin;
    logic [PTR-1:0] read_bin;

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

    always_ff @(posedge rclk) begin
        memory[write_bin[DEPTH_LOG2-1:0]] <= wdata;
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

    assign level  = write_sync_bin - read_bin;
    assign rdata0 = memory[read_bin[DEPTH_LOG2-1:0]];
    assign rdata1 = memory[DEPTH_LOG2'(read_bin[DEPTH_LOG2-1:0] + 1'b1)];

    // The reader takes two words a cycle against one a 5 ns rclk edge, so
    // the FIFO can only fill when rclk runs faster than clk allows; such a
    // level is kept as a sticky flag for the register block.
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
