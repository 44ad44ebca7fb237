// ----------------------------------------------------------------------------
// prbs7.sv : training pattern generator and slip checker of one pin
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module prbs7 #(
    parameter int PIN = 0
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [1:0]  pattern,

    // generator, 16 bits a cycle, bit 0 first
    input  logic        gen_load,
    input  logic        gen_next,
    output logic [15:0] gen_word,

    // checker against burst bits shifted by 0 to 7
    input  logic        chk_load,
    input  logic        rx_valid,
    input  logic [15:0] rx_word,
    input  logic [7:0]  burst_bits,
    input  logic        slip_odd,
    output logic [7:0]  slip_error,
    output logic        even_error,
    output logic        odd_error,
    output logic [3:0]  rx_words
);

    localparam logic [1:0] WALK_ONE  = 2'd0;
    localparam logic [1:0] WALK_ZERO = 2'd1;
    localparam logic [1:0] ALTERNATE = 2'd2;
    localparam logic [1:0] PRBS      = 2'd3;

    localparam logic [6:0] SEED = 7'(8'd127 - 8'(PIN) * 8'd13);

    // ========================================================================
    // Pattern words
    // ========================================================================

    function automatic logic [22:0] prbs_step(input logic [6:0] state);
        logic [6:0]  s;
        logic [15:0] word;
        s = state;
        for (int j = 0; j < 16; j++) begin
            word[j] = s[6] ^ s[5];
            s       = {s[5:0], word[j]};
        end
        return {s, word};
    endfunction

    // The walking and alternating patterns repeat every 8 bits, so every
    // 16-bit word of them is the same.
    function automatic logic [15:0] fixed_word(input logic [1:0] kind);
        case (kind)
            WALK_ONE:  return 16'h0101 << PIN;
            WALK_ZERO: return ~(16'h0101 << PIN);
            default:   return 16'h5555;
        endcase
    endfunction

    // ========================================================================
    // Generator
    // ========================================================================

    logic [6:0]  gen_state;
    logic [22:0] gen_step;

    assign gen_step = prbs_step(gen_state);
    assign gen_word = (pattern == PRBS) ? gen_step[15:0] : fixed_word(pattern);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gen_state <= SEED;
        end else if (gen_load) begin
            gen_state <= SEED;
        end else if (gen_next) begin
            gen_state <= gen_step[22:16];
        end
    end

    // ========================================================================
    // Checker
    // ========================================================================

    logic [6:0]  chk_state;
    logic [15:0] expect_lo;
    logic [15:0] expect_hi;
    logic [7:0]  position;
    logic [22:0] chk_step;
    logic [22:0] seed_step0;
    logic [22:0] seed_step1;
    logic [31:0] window;
    logic [7:0]  column_error;
    logic [15:0] mismatch0;
    logic [15:0] even_bits;

    assign chk_step   = prbs_step(chk_state);
    assign seed_step0 = prbs_step(SEED);
    assign seed_step1 = prbs_step(seed_step0[22:16]);
    assign window     = {expect_hi, expect_lo};

    // At slip k the even slicer samples burst bits of k's parity.
    assign even_bits  = slip_odd ? 16'hAAAA : 16'h5555;

    // column k compares received bit i with burst bit i + k, up to the
    // burst's last bit
    always_comb begin
        column_error = '0;
        mismatch0    = '0;
        for (int k = 0; k < 8; k++) begin
            logic [15:0] mismatch;
            logic [8:0]  remaining;
            logic [15:0] valid;
            mismatch  = rx_word ^ window[k +: 16];
            remaining = 9'(burst_bits) - 9'(position) - 9'(k);
            if (remaining[8] || remaining == 9'd0) valid = 16'h0000;
            else if (remaining >= 9'd16)           valid = 16'hFFFF;
            else                                   valid = (16'h0001 << remaining[3:0]) - 16'h0001;
            column_error[k] = |(mismatch & valid);
            if (k == 0) mismatch0 = mismatch & valid;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            chk_state  <= SEED;
            expect_lo  <= '0;
            expect_hi  <= '0;
            position   <= '0;
            slip_error <= '0;
            even_error <= 1'b0;
            odd_error  <= 1'b0;
            rx_words   <= '0;
        end else if (chk_load) begin
            chk_state  <= seed_step1[22:16];
            expect_lo  <= (pattern == PRBS) ? seed_step0[15:0] : fixed_word(pattern);
            expect_hi  <= (pattern == PRBS) ? seed_step1[15:0] : fixed_word(pattern);
            position   <= '0;
            slip_error <= '0;
            even_error <= 1'b0;
            odd_error  <= 1'b0;
            rx_words   <= '0;
        end else if (rx_valid) begin
            chk_state  <= chk_step[22:16];
            expect_lo  <= expect_hi;
            expect_hi  <= (pattern == PRBS) ? chk_step[15:0] : fixed_word(pattern);
            position   <= position + 8'd16;
            slip_error <= slip_error | column_error;
            even_error <= even_error | (|(mismatch0 & even_bits));
            odd_error  <= odd_error  | (|(mismatch0 & ~even_bits));
            rx_words   <= rx_words + 4'd1;
        end
    end

endmodule
