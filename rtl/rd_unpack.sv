// ----------------------------------------------------------------------------
// rd_unpack.sv : 16-bit read words of one pin, burst count
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module rd_unpack (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [4:0]  burst_words,

    // FIFO side, byte pairs already slipped
    input  logic [2:0]  level,
    input  logic [15:0] pair,
    output logic        pop,

    // 16-bit words, burst bit 16n + i at bit i
    output logic        out_valid,
    output logic [15:0] out_word,
    output logic        burst_done
);

    logic [3:0] remaining;

    // Word 0 of a burst holds the preamble, so a burst of 2n + 1 words
    // gives n pairs.
    assign burst_done = (remaining == 4'd0);
    assign pop        = !burst_done && (level != 3'd0);

    // out_word follows the FIFO in every cycle and is only meaningful with
    // out_valid.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) out_word <= '0;
        else        out_word <= pair;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            remaining <= '0;
            out_valid <= 1'b0;
        end else if (start) begin
            remaining <= 4'((burst_words - 5'd1) >> 1);
            out_valid <= 1'b0;
        end else begin
            remaining <= remaining - 4'(pop);
            out_valid <= pop;
        end
    end

endmodule
