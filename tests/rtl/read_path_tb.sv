// ----------------------------------------------------------------------------
// read_path_tb.sv : one pin's FIFO, unpacker and checker against a model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module read_path_tb;

    localparam int SEED      = 4099;
    localparam int MAX_WORDS = 32;
    localparam int PIN       = 5;

    logic        clk;
    logic        rst_n;
    logic        rclk;
    logic [7:0]  read_data;
    logic        start;
    logic [2:0]  slip;
    logic [4:0]  burst_words;
    logic [1:0]  pattern;
    logic        gen_load;
    logic        gen_next;
    logic [7:0][7:0] gen_bytes;
    logic [63:0]     gen_flat;

    logic [15:0] pair;
    logic [2:0]  level;
    logic        pop;
    logic        burst_rst_n;
    logic        overflow;
    logic        out_valid;
    logic [15:0] out_word;
    logic        first_word;
    logic [7:0]  burst_byte;
    logic [7:0]  byte_before;
    logic        burst_done;
    logic        keep;
    logic [7:0]  kept_columns;
    logic [7:0]  slip_error;
    logic        even_error;
    logic        odd_error;

    // ========================================================================
    // One pin, wired as in phy_byte
    // ========================================================================

    rd_fifo fifo (
        .rclk, .rclk_rst_n(rst_n), .burst_rst_n(burst_rst_n && rst_n), .wdata(read_data), .slip,
        .first_word, .slipped(burst_byte), .low_byte(byte_before),
        .clk, .rst_n, .flush(start), .pop, .rdata(pair), .level, .overflow
    );

    rd_unpack unpack (
        .clk, .rst_n, .start, .burst_words,
        .level, .pair, .pop,
        .out_valid, .out_word, .burst_done
    );

    prbs7_gen patterns (
        .clk, .rst_n, .pattern, .load(gen_load), .step(gen_next), .bytes(gen_bytes)
    );

    assign gen_flat = gen_bytes;

    prbs7 #(.PIN(PIN)) pattern_unit (
        .rclk, .rclk_rst_n(rst_n), .pattern, .keep, .slip_odd(slip[0]),
        .burst_bytes(burst_words - 5'd1),
        .first(first_word), .rx_byte(burst_byte), .rx_before(byte_before),
        .slip_error, .even_error, .odd_error
    );

    initial clk = 1'b0;
    always #5 clk = ~clk;

    // ========================================================================
    // Strobe words
    // ========================================================================

    // Words are played on rclk as the deserialiser gives them, data 1 ns
    // ahead of each rising edge.
    logic [7:0] words [MAX_WORDS];
    int         word_count;
    real        first_edge_ns;
    real        period_ns;

    initial begin
        rclk      = 1'b0;
        read_data = '0;
    end

    task automatic play();
        #(first_edge_ns - 1.0);
        for (int word = 0; word < word_count; word++) begin
            read_data = words[word];
            #1.0;
            rclk = 1'b1;
            #(period_ns / 2.0);
            rclk = 1'b0;
            #(period_ns / 2.0 - 1.0);
        end
    endtask

    // ========================================================================
    // Expected bits
    // ========================================================================

    int          seed;
    int          failures;
    int          cases;
    logic [0:0]  pattern_bits [256];
    logic [0:0]  stream [256];

    // The deserialiser's sample 8j + b is word j's bit b, and at slip k burst
    // bit n is sample n + 8 - k. Samples before and after the stream are random.
    task automatic make_words(int count, int unpack_slip);
        word_count = count;
        for (int word = 0; word < count; word++) begin
            for (int b = 0; b < 8; b++) begin
                int n;
                n = 8 * word + b - 8 + unpack_slip;
                words[word][b] = (n >= 0 && n < 256) ? stream[n] : 1'($urandom(seed));
            end
        end
    endtask

    // The checker expects the pattern from the pin's seed 127 - 13 PIN. The
    // generator's bytes of all eight pins are compared with the same model.
    task automatic read_pattern();
        logic [6:0] state [8];
        logic [0:0] wanted;
        bit         same;

        same = 1'b1;
        for (int pin = 0; pin < 8; pin++) state[pin] = 7'(127 - 13 * pin);
        @(negedge clk) gen_load = 1'b1;
        @(negedge clk) gen_load = 1'b0;
        gen_next = 1'b1;
        for (int n = 0; n < 256; n++) begin
            for (int pin = 0; pin < 8; pin++) begin
                case (pattern)
                    2'd0:    wanted = (n % 8 == pin);
                    2'd1:    wanted = (n % 8 != pin);
                    2'd2:    wanted = (n % 2 == 0);
                    default: begin
                        wanted     = state[pin][6] ^ state[pin][5];
                        state[pin] = {state[pin][5:0], wanted};
                    end
                endcase
                if (pin == PIN) pattern_bits[n] = wanted;
                same &= (gen_flat[8 * pin + n % 8] === wanted);
            end
            if (n % 8 == 7) @(negedge clk);
        end
        gen_next = 1'b0;
        check($sformatf("pattern %0d bytes from each pin's seed", pattern), same,
              "generator bytes differ");
    endtask

    // ========================================================================
    // One read
    // ========================================================================

    logic [15:0] got [MAX_WORDS];
    int          got_count;
    int          done_cycle;
    int          last_valid_cycle;
    int          extra_valid;

    task automatic read_burst(int count, int unpack_slip, int gap_ns);
        burst_words = 5'(count);
        slip        = 3'(unpack_slip);
        @(negedge clk) start = 1'b1;
        burst_rst_n = 1'b0;
        #2 burst_rst_n = 1'b1;
        @(negedge clk) start = 1'b0;

        got_count        = 0;
        done_cycle       = -1;
        last_valid_cycle = -1;
        extra_valid      = 0;
        fork
            begin
                #(gap_ns);
                play();
            end
            for (int cycle = 0; cycle < 40; cycle++) begin
                @(posedge clk);
                #0.1;
                if (out_valid) begin
                    if (got_count < MAX_WORDS) got[got_count] = out_word;
                    got_count++;
                    last_valid_cycle = cycle;
                    if (done_cycle >= 0) extra_valid++;
                end
                if (burst_done && done_cycle < 0) done_cycle = cycle;
            end
        join
    endtask

    task automatic check(string name, bit passed, string detail);
        cases++;
        if (!passed) begin
            failures++;
            $display("FAIL %s: %s", name, detail);
        end
    endtask

    // ========================================================================
    // Unpacked words
    // ========================================================================

    task automatic framing_case(int count, int unpack_slip, real phase_ns, real rclk_ns);
        int  wanted;
        bit  same;
        string name;

        name = $sformatf("%0d words, slip %0d, rclk at %.3f ns", count, unpack_slip, phase_ns);
        for (int n = 0; n < 256; n++) stream[n] = 1'($urandom(seed));
        make_words(count, unpack_slip);
        first_edge_ns = phase_ns;
        period_ns     = rclk_ns;
        read_burst(count, unpack_slip, 25);

        wanted = (count - 1) / 2;
        same   = (got_count == wanted);
        for (int m = 0; m < wanted && m < got_count; m++) begin
            for (int b = 0; b < 16; b++) same &= (got[m][b] === stream[16 * m + b]);
        end
        check({name, ": words from bit 0"}, same,
              $sformatf("%0d words, %0d wanted", got_count, wanted));
        check({name, ": all words seen"}, burst_done === 1'b1, "burst not done");
        check({name, ": done with the last word"},
              done_cycle >= 0 && done_cycle == last_valid_cycle && extra_valid == 0,
              $sformatf("done in cycle %0d, last word in %0d", done_cycle, last_valid_cycle));
        check({name, ": no overflow"}, !overflow, "overflow set");
    endtask

    // ========================================================================
    // Slip columns
    // ========================================================================

    // Column k fails when a received bit i below the burst length - k differs from
    // pattern bit i + k. The errors are placed at the burst's end, where
    // the columns' masks differ.
    task automatic column_case(int count, int true_slip, int unpack_slip, int errors);
        int          bits;
        logic [7:0]  expected;
        logic        expected_even;
        logic        expected_odd;
        string       name;

        bits = (count == 3) ? 16 : 8 * (count - 1);
        name = $sformatf("%0d words, pattern at slip %0d, unpacked at %0d, %0d errors%s",
                         count, true_slip, unpack_slip, errors, keep ? ", columns kept" : "");
        for (int n = 0; n < 256; n++) stream[n] = (n + true_slip < 256) ? pattern_bits[n + true_slip] : 1'b0;
        for (int e = 0; e < errors; e++) begin
            int n;
            n = bits - 1 - ($urandom(seed) % 12);
            stream[n] = ~stream[n];
        end
        make_words(count, unpack_slip);
        first_edge_ns = 1.0 + ($urandom(seed) % 5000) / 1000.0;
        period_ns     = 5.0;
        read_burst(count, unpack_slip, 25);

        expected      = keep ? kept_columns : '0;
        expected_even = 1'b0;
        expected_odd  = 1'b0;
        for (int k = 0; k < 8; k++) begin
            for (int i = 0; i < bits - k; i++) begin
                if (stream[i] !== pattern_bits[i + k]) expected[k] = 1'b1;
            end
        end
        for (int i = 0; i < bits; i++) begin
            if (stream[i] !== pattern_bits[i]) begin
                if ((i + unpack_slip) % 2 == 0) expected_even = 1'b1;
                else                            expected_odd  = 1'b1;
            end
        end
        check({name, ": slip columns"}, slip_error === expected,
              $sformatf("got %b, expected %b", slip_error, expected));
        kept_columns = expected;
        check({name, ": even and odd slicers"},
              even_error === expected_even && odd_error === expected_odd,
              $sformatf("got %b%b, expected %b%b", even_error, odd_error,
                        expected_even, expected_odd));
    endtask

    // ========================================================================
    // Cases
    // ========================================================================

    initial begin
        seed        = SEED;
        failures    = 0;
        cases       = 0;
        rst_n       = 1'b0;
        start       = 1'b0;
        burst_rst_n = 1'b1;
        keep        = 1'b0;
        kept_columns = '0;
        slip        = '0;
        burst_words = 5'd19;
        pattern     = 2'd3;
        gen_load    = 1'b0;
        gen_next    = 1'b0;
        word_count  = 0;
        repeat (3) @(negedge clk);
        cases++;
        if ((^{out_valid, out_word, burst_done, slip_error, even_error, odd_error,
               overflow, level, pair}) === 1'bx) begin
            failures++;
            $display("FAIL unknown output in reset");
        end
        rst_n = 1'b1;
        repeat (2) @(negedge clk);

        // every slip on long and short bursts, rclk swept over one clk period
        for (int unpack_slip = 0; unpack_slip < 8; unpack_slip++) begin
            for (int step = 0; step < 4; step++) begin
                framing_case(19, unpack_slip, 1.0 + 2.5 * step + 0.37 * unpack_slip, 5.0);
                framing_case(3, unpack_slip, 1.0 + 2.5 * step + 0.29 * unpack_slip, 5.0);
            end
        end

        // rclk a little off 5 ns both ways, and an even word count
        framing_case(19, 7, 3.1, 4.9);
        framing_case(19, 0, 3.1, 5.1);
        framing_case(12, 3, 2.2, 5.0);

        // slip columns with errors at the burst's end, PRBS then the fixed patterns
        read_pattern();
        for (int trial = 0; trial < 96; trial++) begin
            column_case((trial % 3 == 0) ? 3 : 19, trial % 8, (trial / 8) % 8, trial % 4);
        end
        for (int kind = 0; kind < 3; kind++) begin
            pattern = 2'(kind);
            read_pattern();
            for (int trial = 0; trial < 16; trial++) begin
                column_case((trial % 4 == 0) ? 3 : 19, (trial * 3) % 8, trial % 8, trial % 3);
            end
        end

        // Columns kept over the sweep's three patterns: walking-1 framed at
        // one slip, then walking-0 and 1010 at the same or another slip.
        for (int trial = 0; trial < 12; trial++) begin
            pattern = 2'd0;
            read_pattern();
            keep = 1'b0;
            column_case(19, trial % 8, 0, (trial / 8) % 2);
            keep = 1'b1;
            for (int kind = 1; kind < 3; kind++) begin
                pattern = 2'(kind);
                read_pattern();
                column_case(19, (trial % 3 == 2) ? (trial + kind) % 8 : trial % 8, 0,
                            (trial % 4 == 3) ? 1 : 0);
            end
            keep = 1'b0;
        end
        pattern = 2'd3;

        // Reads that get no burst leave the next burst framed from its own
        // word 0, with the checker started afresh.
        make_words(0, 0);
        read_burst(19, 0, 25);
        check("read without a burst: no word and not done", got_count == 0 && !burst_done,
              $sformatf("%0d words, done %b", got_count, burst_done));
        framing_case(19, 5, 2.3, 5.0);
        make_words(0, 0);
        read_burst(3, 0, 25);
        read_pattern();
        column_case(19, 6, 0, 1);
        column_case(3, 2, 0, 0);

        // a strobe too fast for clk sets the flag, and the next read clears it
        for (int n = 0; n < 256; n++) stream[n] = 1'($urandom(seed));
        make_words(19, 0);
        first_edge_ns = 2.0;
        period_ns     = 3.0;
        read_burst(19, 0, 25);
        check("rclk at 3 ns: overflow set", overflow === 1'b1, "overflow clear");
        first_edge_ns = 2.0;
        period_ns     = 5.0;
        make_words(19, 0);
        read_burst(19, 0, 25);
        check("rclk at 5 ns after it: overflow cleared", overflow === 1'b0, "overflow set");

        // Pairs beyond a short burst stay in the FIFO, and a level above 2
        // pairs sets the flag. The byte of an even word count waits for its
        // pair and is not counted.
        make_words(7, 0);
        first_edge_ns = 2.0;
        read_burst(3, 0, 25);
        check("7 words into a short burst: level 2, overflow clear", overflow === 1'b0 && level == 3'd2,
              $sformatf("overflow %b, level %0d", overflow, level));
        make_words(8, 0);
        first_edge_ns = 2.0;
        read_burst(3, 0, 25);
        check("8 words into a short burst: level 2, overflow clear", overflow === 1'b0 && level == 3'd2,
              $sformatf("overflow %b, level %0d", overflow, level));
        make_words(9, 0);
        first_edge_ns = 2.0;
        read_burst(3, 0, 25);
        check("9 words into a short burst: level 3, overflow set", overflow === 1'b1 && level == 3'd3,
              $sformatf("overflow %b, level %0d", overflow, level));
        make_words(12, 0);
        first_edge_ns = 2.0;
        read_burst(3, 0, 25);
        check("12 words into a short burst: overflow set", overflow === 1'b1, "overflow clear");
        check("12 words into a short burst: one word out", got_count == 1,
              $sformatf("%0d words", got_count));

        $display("read_path_tb cases %0d failures %0d", cases, failures);
        $finish;
    end

endmodule
