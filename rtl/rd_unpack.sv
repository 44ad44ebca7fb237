// ----------------------------------------------------------------------------
// rd_unpack.sv : preamble drop, bit slip and 8 to 16 of one pin
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module rd_unpack (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [2:0]  slip,
    input  logic [4:0]  burst_words,

    // FIFO side
    input  logic [4:0]  level,
    input  logic [7:0]  word0,
    input  logic [7:0]  word1,
    output logic [1:0]  pop,

    // 16-bit words, burst bit 16n + i at bit i
    output logic        out_valid,
    output logic [15:0] out_word,
    output logic [4:0]  words_seen,
    output logic        burst_done
);

    logic [31:0] buffer;
    logic [5:0]  fill;
    logic [3:0]  words_out;
    logic [3:0]  words_wanted;
    logic [4:0]  remaining;
    logic [1:0]  take;
    logic [31:0] merged;
    logic [5:0]  merged_fill;

    assign remaining    = burst_words - words_seen;
    assign words_wanted = 4'((burst_words - 5'd1) >> 1);
    assign burst_done   = (words_seen == burst_words) && (words_out == words_wanted);

    // ========================================================================
    // Words taken this cycle
    // ========================================================================

    always_comb begin
        take = 2'd0;
        if (remaining >= 5'd2 && level >= 5'd2) take = 2'd2;
        else if (remaining != 5'd0 && level != 5'd0) take = 2'd1;
    end

    assign pop = take;

    // The first word of a burst holds the preamble samples. At slip k its
    // last k samples are already bits 0 to k-1 of the burst, so those are
    // kept and every 16-bit word comes out aligned to bit 0.
    always_comb begin
        merged      = buffer;
        merged_fill = fill;
        if (take != 2'd0) begin
            if (words_seen == 5'd0) begin
                merged      = 32'(word0 >> (4'd8 - 4'(slip)));
                merged_fill = 6'(slip);
            end else begin
                merged      = merged | (32'(word0) << merged_fill);
                merged_fill = merged_fill + 6'd8;
            end
        end
        if (take == 2'd2) begin
            merged      = merged | (32'(word1) << merged_fill);
            merged_fill = merged_fill + 6'd8;
        end
    end

    // ========================================================================
    // Bit buffer
    // ========================================================================

    // Bits past the burst's last whole 16-bit word are dropped when the next
    // burst starts.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            buffer     <= '0;
            fill       <= '0;
            words_seen <= '0;
            words_out  <= '0;
            out_valid  <= 1'b0;
            out_word   <= '0;
        end else if (start) begin
            buffer     <= '0;
            fill       <= '0;
            words_seen <= '0;
            words_out  <= '0;
            out_valid  <= 1'b0;
        end else begin
            words_seen <= words_seen + 5'(take);
            if (merged_fill >= 6'd16 && words_out != words_wanted) begin
                out_valid <= 1'b1;
                out_word  <= merged[15:0];
                buffer    <= merged >> 16;
                fill      <= merged_fill - 6'd16;
                words_out <= words_out + 4'd1;
            end else begin
                out_valid <= 1'b0;
                buffer    <= merged;
                fill      <= merged_fill;
            end
        end
    end

endmodule
