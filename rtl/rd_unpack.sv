// ----------------------------------------------------------------------------
// rd_unpack.sv : preamble drop and 8 to 16 of one pin
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module rd_unpack (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [4:0]  burst_words,

    // FIFO side, words already slipped
    input  logic [3:0]  level,
    input  logic        head_odd,
    input  logic [7:0]  word_even,
    input  logic [7:0]  word_odd,
    output logic [1:0]  pop,

    // 16-bit words, burst bit 16n + i at bit i
    output logic        out_valid,
    output logic [15:0] out_word,
    output logic        out_last,
    output logic        burst_done
);

    logic [4:0]  remaining;
    logic        started;
    logic [1:0]  take;
    logic        seen_odd;
    logic        first_odd;
    logic        take_even;
    logic        take_odd;
    logic        word_ready;
    logic        word_last;
    logic [7:0]  next_even;
    logic [7:0]  next_odd;
    logic [7:0]  odd_word;

    // The burst counts down from its length, so its parity so far is the
    // difference of the two low bits.
    assign seen_odd   = remaining[0] ^ burst_words[0];
    assign burst_done = (remaining == 5'd0);

    // ========================================================================
    // Words taken this cycle
    // ========================================================================

    always_comb begin
        take = 2'd0;
        if (remaining >= 5'd2 && level >= 4'd2) take = 2'd2;
        else if (remaining != 5'd0 && level != 4'd0) take = 2'd1;
    end

    assign pop = take;

    // Burst word 0 may sit at an odd FIFO address, so the FIFO's halves are
    // swapped into the burst's own even and odd words. start must be the
    // FIFO's flush, so that the head address and the count step together.
    assign first_odd = head_odd ^ seen_odd;
    assign next_even = first_odd ? word_odd  : word_even;
    assign next_odd  = first_odd ? word_even : word_odd;
    assign take_even = seen_odd ? (take == 2'd2) : (take != 2'd0);
    assign take_odd  = seen_odd ? (take != 2'd0) : (take == 2'd2);

    // ========================================================================
    // Output words
    // ========================================================================

    // Burst word n holds burst byte n - 1, and word 0 is dropped, so output
    // word m is words 2m+1 and 2m+2. It is complete in the cycle that takes
    // word 2m+2, and word 2m+1 may come in the same cycle.
    assign word_ready = take_even && started;

    // The word is the burst's last when no later even word is in the burst.
    assign word_last  = seen_odd ? (remaining <= 5'd3) : (remaining <= 5'd2);

    // out_word and out_last follow the FIFO in every cycle and are only
    // meaningful with out_valid.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            out_word <= '0;
            out_last <= 1'b0;
        end else begin
            out_word <= {next_even, seen_odd ? next_odd : odd_word};
            out_last <= word_last;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            odd_word  <= '0;
            remaining <= '0;
            started   <= 1'b0;
            out_valid <= 1'b0;
        end else if (start) begin
            remaining <= burst_words;
            started   <= 1'b0;
            out_valid <= 1'b0;
        end else begin
            remaining <= remaining - 5'(take);
            started   <= started || (take != 2'd0);
            out_valid <= word_ready;
            if (take_odd) odd_word <= next_odd;
        end
    end

endmodule
