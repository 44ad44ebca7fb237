// ----------------------------------------------------------------------------
// prbs7.sv : training pattern checker and byte generator
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module prbs7 #(
    parameter int PIN = 0
) (
    // strobe domain, settings steady while a burst is written
    input  logic        rclk,
    input  logic        rclk_rst_n,
    input  logic [1:0]  pattern,
    input  logic        keep,
    input  logic        slip_odd,
    input  logic [4:0]  burst_bytes,

    // burst bytes from the FIFO's write side, one a strobe edge, and the
    // checker's results against the burst shifted by 0 to 7 bits
    input  logic        first,
    input  logic [7:0]  rx_byte,
    input  logic [7:0]  rx_before,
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
    // Pattern bytes
    // ========================================================================

    function automatic logic [14:0] prbs_step(input logic [6:0] state);
        logic [6:0] s;
        logic [7:0] byte_bits;
        s = state;
        for (int j = 0; j < 8; j++) begin
            byte_bits[j] = s[6] ^ s[5];
            s            = {s[5:0], byte_bits[j]};
        end
        return {s, byte_bits};
    endfunction

    function automatic logic [15:0] first_word(input logic [1:0] kind);
        logic [6:0]  s;
        logic [15:0] word;
        case (kind)
            WALK_ONE:  return 16'h0101 << PIN;
            WALK_ZERO: return ~(16'h0101 << PIN);
            ALTERNATE: return 16'h5555;
            default: begin
                s = SEED;
                for (int j = 0; j < 16; j++) begin
                    word[j] = s[6] ^ s[5];
                    s       = {s[5:0], word[j]};
                end
                return word;
            end
        endcase
    endfunction

    // ========================================================================
    // Checker
    // ========================================================================

    // Column 0 compares each received byte with the pattern byte. A column
    // k above 0 compares received bit i with pattern bit i + k. It checks
    // the first byte of the burst directly, and every later bit by the
    // pattern's own recurrence on the received bits, since every shift of
    // the pattern obeys it: bit n equals bits n-6 ^ n-7 of PRBS7, and bit
    // n-8 of the 8-bit patterns. A first wrong bit at i then fails exactly
    // the columns that compare bit i.
    logic [6:0]  chk_state;
    logic [14:0] chk_step;
    logic [7:0]  expected;
    logic [15:0] first_expected;
    logic [15:0] history;
    logic [7:0]  broken;
    logic [4:0]  left;
    logic        started;
    logic        active;
    logic        last;
    logic [7:0]  mismatch0;
    logic [7:0]  even_bits;
    logic [7:0]  column_error;

    assign chk_step       = prbs_step(chk_state);
    assign first_expected = first_word(pattern);
    assign expected       = (pattern == PRBS) ? chk_step[7:0] : first_expected[7:0];
    assign mismatch0      = rx_byte ^ expected;

    // the burst's bytes, counted down from the first
    assign active = (left != 5'd0);
    assign last   = (left == 5'd1);

    // At slip k the even slicer samples burst bits of k's parity.
    assign even_bits = slip_odd ? 8'hAA : 8'h55;

    assign history = {rx_byte, rx_before};

    always_comb begin
        for (int i = 0; i < 8; i++) begin
            broken[i] = rx_byte[i] ^ ((pattern == PRBS) ? history[i+2] ^ history[i+1]
                                                        : history[i]);
        end
    end

    // Column k's last k bits of the burst lie beyond it, so the last byte
    // leaves them out.
    always_comb begin
        column_error[0] = |mismatch0;
        for (int k = 1; k < 8; k++) begin
            if (!started) column_error[k] = (rx_byte != first_expected[k +: 8]);
            else if (last) column_error[k] = |(broken & (8'hFF >> k));
            else           column_error[k] = |broken;
        end
    end

    always_ff @(posedge rclk or negedge rclk_rst_n) begin
        if (!rclk_rst_n) begin
            chk_state  <= SEED;
            left       <= '0;
            started    <= 1'b0;
            slip_error <= '0;
            even_error <= 1'b0;
            odd_error  <= 1'b0;
        end else if (first) begin
            chk_state  <= SEED;
            left       <= burst_bytes;
            started    <= 1'b0;
            even_error <= 1'b0;
            odd_error  <= 1'b0;
            if (!keep) slip_error <= '0;
        end else if (active) begin
            chk_state  <= chk_step[14:8];
            left       <= left - 5'd1;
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
