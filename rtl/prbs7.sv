// ----------------------------------------------------------------------------
// prbs7.sv : training pattern checker and byte generator
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module prbs7 #(
    parameter int PIN = 0
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [1:0]  pattern,

    // checker against burst bits shifted by 0 to 7, the columns kept over
    // reads while chk_keep is high at the load
    input  logic        chk_load,
    input  logic        chk_keep,
    input  logic        rx_valid,
    input  logic [15:0] rx_word,
    input  logic        rx_last,
    input  logic        slip_odd,
    output logic [7:0]  slip_error,
    output logic        even_error,
    output logic        odd_error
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
    // Checker
    // ========================================================================

    // Column 0 compares each received word with the pattern word. A column
    // k above 0 compares received bit i with pattern bit i + k. It checks
    // the first 8 bits of the burst directly, and every later bit by the
    // pattern's own recurrence on the received bits, since every shift of
    // the pattern obeys it: bit n equals bits n-6 ^ n-7 of PRBS7, and bit
    // n-8 of the 8-bit patterns. A first wrong bit at i then fails exactly
    // the columns that compare bit i.
    localparam logic [22:0] FIRST_STEP = prbs_step(SEED);

    logic [6:0]  chk_state;
    logic [22:0] chk_step;
    logic [15:0] expected;
    logic [15:0] first_expected;
    logic [7:0]  last_bits;
    logic [23:0] history;
    logic [15:0] broken;
    logic        broken_low;
    logic [15:8] broken_up_to;
    logic [15:9] broken_from;
    logic        started;
    logic        first;
    logic [15:0] mismatch0;
    logic [15:0] even_bits;
    logic [7:0]  column_error;

    assign chk_step  = prbs_step(chk_state);
    assign expected  = (pattern == PRBS) ? chk_step[15:0] : fixed_word(pattern);
    assign mismatch0 = rx_word ^ expected;
    assign first     = !started;

    // The first word's pattern is known from the pattern select alone, so
    // its slip columns need no state.
    assign first_expected = (pattern == PRBS) ? FIRST_STEP[15:0] : fixed_word(pattern);

    // At slip k the even slicer samples burst bits of k's parity.
    assign even_bits = slip_odd ? 16'hAAAA : 16'h5555;

    // Recurrence over the received bits, from bit 8 of the burst
    assign history = {rx_word, last_bits};

    always_comb begin
        for (int i = 0; i < 16; i++) begin
            broken[i] = rx_word[i] ^ ((pattern == PRBS) ? history[i+2] ^ history[i+1]
                                                        : history[i]);
        end
    end

    // Column k's last k bits of a word are burst bits 16n+16 to 16n+15+k,
    // which lie in the burst only if word n is not its last.
    always_comb begin
        broken_low      = !first && (|broken[7:0]);
        broken_up_to[8] = broken_low || broken[8];
        for (int i = 9; i < 16; i++) broken_up_to[i] = broken_up_to[i-1] || broken[i];
        broken_from[15] = broken[15];
        for (int i = 14; i >= 9; i--) broken_from[i] = broken_from[i+1] || broken[i];

        column_error[0] = |mismatch0;
        for (int k = 1; k < 8; k++) begin
            column_error[k] = (first && (rx_word[7:0] != first_expected[k +: 8]))
                              || broken_up_to[15-k]
                              || (!rx_last && broken_from[16-k]);
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            chk_state  <= SEED;
            last_bits  <= '0;
            started    <= 1'b0;
            slip_error <= '0;
            even_error <= 1'b0;
            odd_error  <= 1'b0;
        end else if (chk_load) begin
            chk_state  <= SEED;
            started    <= 1'b0;
            if (!chk_keep) slip_error <= '0;
            even_error <= 1'b0;
            odd_error  <= 1'b0;
        end else if (rx_valid) begin
            chk_state  <= chk_step[22:16];
            last_bits  <= rx_word[15:8];
            started    <= 1'b1;
            slip_error <= slip_error | column_error;
            even_error <= even_error | (|(mismatch0 & even_bits));
            odd_error  <= odd_error  | (|(mismatch0 & ~even_bits));
        end
    end

endmodule

// ----------------------------------------------------------------------------
// prbs7_gen : training bytes of the eight pins at the word clock
// ----------------------------------------------------------------------------

module prbs7_gen (
    input  logic            clk,
    input  logic            rst_n,
    input  logic [1:0]      pattern,
    input  logic            load,
    input  logic            step,
    output logic [7:0][7:0] bytes
);

    localparam logic [1:0] WALK_ONE  = 2'd0;
    localparam logic [1:0] WALK_ZERO = 2'd1;
    localparam logic [1:0] PRBS      = 2'd3;

    localparam logic [6:0] COMMON_SEED = 7'd127;

    function automatic logic [6:0] prbs_advance(input logic [6:0] state, input int steps);
        logic [6:0] s;
        s = state;
        for (int n = 0; n < steps; n++) s = {s[5:0], s[6] ^ s[5]};
        return s;
    endfunction

    function automatic int seed_offset(input logic [6:0] seed);
        logic [6:0] s;
        s = COMMON_SEED;
        for (int n = 0; n < 127; n++) begin
            if (s == seed) return n;
            s = prbs_advance(s, 1);
        end
        return 0;
    endfunction

    // Shared state
    // Every pin's seed is a state of the one PRBS7 sequence, so each pin's
    // state is this state advanced by a fixed number of bits, which is a
    // fixed linear map.
    logic [6:0] state;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= COMMON_SEED;
        end else if (load) begin
            state <= COMMON_SEED;
        end else if (step) begin
            state <= prbs_advance(state, 8);
        end
    end

    // Pin bytes, bit 0 first, from the checker's seeds
    for (genvar pin = 0; pin < 8; pin++) begin : pin_byte
        localparam logic [6:0] SEED   = 7'(8'd127 - 8'(pin) * 8'd13);
        localparam int         OFFSET = seed_offset(SEED);

        logic [6:0] pin_state;
        logic [7:0] prbs_byte;

        always_comb begin
            logic [6:0] s;
            pin_state = '0;
            for (int j = 0; j < 7; j++) begin
                if (state[j]) pin_state ^= prbs_advance(7'(1 << j), OFFSET);
            end
            s = pin_state;
            for (int j = 0; j < 8; j++) begin
                prbs_byte[j] = s[6] ^ s[5];
                s            = {s[5:0], prbs_byte[j]};
            end
        end

        always_comb begin
            case (pattern)
                WALK_ONE:  bytes[pin] = 8'(1 << pin);
                WALK_ZERO: bytes[pin] = ~8'(1 << pin);
                PRBS:      bytes[pin] = prbs_byte;
                default:   bytes[pin] = 8'h55;
            endcase
        end
    end

endmodule
