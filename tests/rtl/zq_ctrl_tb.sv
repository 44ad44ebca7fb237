// ----------------------------------------------------------------------------
// zq_ctrl_tb.sv : code search of zq_ctrl against ideal replicas
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module zq_ctrl_tb;

    // ========================================================================
    // Replicas in conductance units
    // ========================================================================

    // A pull-down code c has conductance 200 + 4c, the pull-up 196 + 4c plus
    // a skew. Reference and skew are in the same units, so a value that is
    // not a multiple of 4 puts the crossing between two codes.
    int reference;
    int pu_skew;
    bit reference_open;
    int wrong_decisions;

    logic        clk;
    logic        rst_n;
    logic        start;
    logic [15:0] timeout_cycles;
    logic        pad_high;
    logic        inner_high;
    logic        replica_en;
    logic        pad_comp_clk;
    logic        inner_comp_clk;
    logic [4:0]  pd_trial;
    logic [4:0]  pu_trial;
    logic [4:0]  pd_code;
    logic [4:0]  pu_code;
    logic        busy;
    logic        done;
    logic [2:0]  error;

    int failures;
    int cases;

    zq_ctrl dut (.*);

    function automatic int pd_conductance(logic [4:0] code);
        return 200 + 4 * code;
    endfunction

    function automatic int pu_conductance(logic [4:0] code);
        return 196 + 4 * code + pu_skew;
    endfunction

    // comparators latch on their clock's rising edge, as the transistor cell does
    always_ff @(posedge pad_comp_clk) begin
        pad_high <= (!reference_open && pd_conductance(pd_trial) < reference) ^ (wrong_decisions > 0);
        if (wrong_decisions > 0)
            wrong_decisions <= wrong_decisions - 1;
    end

    always_ff @(posedge inner_comp_clk)
        inner_high <= pu_conductance(pu_trial) > pd_conductance(pd_trial);

    initial clk = 1'b0;
    always #5 clk = ~clk;

    // ========================================================================
    // Expected codes
    // ========================================================================

    function automatic int expected_pd();
        for (int code = 0; code < 32; code++)
            if (pd_conductance(code[4:0]) >= reference)
                return code;
        return -1;
    endfunction

    function automatic int expected_pu(int pd);
        if (pu_conductance(5'd31) <= pd_conductance(pd[4:0]))
            return -1;
        for (int code = 31; code >= 0; code--)
            if (pu_conductance(code[4:0]) <= pd_conductance(pd[4:0]))
                return code;
        return -1;
    endfunction

    // reduction XOR is unknown when any bit is
    function automatic bit unknown(logic [27:0] outputs);
        return (^outputs) === 1'bx;
    endfunction

    // ========================================================================
    // Checks
    // ========================================================================

    task automatic run_search(output int cycles);
        cycles = 0;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        while (!done && cycles < 100000) begin
            @(negedge clk);
            cycles++;
            if (unknown({replica_en, pad_comp_clk, inner_comp_clk, pd_trial, pu_trial,
                            pd_code, pu_code, busy, done, error})) begin
                $display("FAIL unknown output during search");
                failures++;
            end
        end
    endtask

    task automatic expect_codes(string name, int pd, int pu, logic [2:0] code_error);
        cases++;
        if (pd_code !== pd[4:0] || pu_code !== pu[4:0] || error !== code_error || busy) begin
            $display("FAIL %s: pd %0d pu %0d error %0d, expected %0d %0d %0d",
                     name, pd_code, pu_code, error, pd, pu, code_error);
            failures++;
        end else begin
            $display("ok   %s: pd %0d pu %0d error %0d", name, pd_code, pu_code, error);
        end
    endtask

    int cycles;
    int pd;
    int pu;
    int longest;

    initial begin
        failures       = 0;
        cases          = 0;
        longest        = 0;
        reference      = 256;
        pu_skew        = 0;
        reference_open = 1'b0;
        wrong_decisions = 0;
        start          = 1'b0;
        timeout_cycles = 16'd2000;
        pad_high       = 1'b0;
        inner_high     = 1'b0;
        rst_n          = 1'b0;

        // no unknown output after reset
        repeat (2) @(negedge clk);
        cases++;
        if (unknown({replica_en, pad_comp_clk, inner_comp_clk, pd_trial, pu_trial,
                        pd_code, pu_code, busy, done, error}) || pd_code !== 5'd16
            || pu_code !== 5'd16 || busy || done) begin
            $display("FAIL outputs after reset");
            failures++;
        end
        rst_n = 1'b1;
        repeat (2) @(negedge clk);

        // crossing on a code, between codes, and with the pull-up skewed both ways
        for (int step = 0; step < 31 * 4; step += 3) begin
            reference = 201 + step;
            pu_skew   = (step % 7) - 3;
            pd        = expected_pd();
            pu        = expected_pu(pd);
            run_search(cycles);
            if (cycles > longest)
                longest = cycles;
            if (pu < 0)
                expect_codes($sformatf("reference %0d skew %0d", reference, pu_skew),
                             pd_code, pu_code, 3'd4);
            else
                expect_codes($sformatf("reference %0d skew %0d", reference, pu_skew), pd, pu, 3'd0);
        end

        // both orders of two neighbouring crossings
        reference = 230; pu_skew = 0;
        run_search(cycles);
        expect_codes("crossing 7.5 after 8", 8, 9, 3'd0);
        reference = 226;
        run_search(cycles);
        expect_codes("crossing 6.5 after 7.5", 7, 8, 3'd0);
        reference = 230;
        run_search(cycles);
        expect_codes("crossing 7.5 after 6.5", 8, 9, 3'd0);

        // a wrong first decision is walked back
        reference = 240; pu_skew = 0;
        wrong_decisions = 1;
        run_search(cycles);
        expect_codes($sformatf("wrong first decision, %0d cycles", cycles), 10, 11, 3'd0);
        wrong_decisions = 3;
        run_search(cycles);
        expect_codes($sformatf("three wrong decisions, %0d cycles", cycles), 10, 11, 3'd0);
        reference = 230;
        run_search(cycles);
        expect_codes("crossing 7.5 again", 8, 9, 3'd0);

        // reference open: range error, codes kept
        reference_open = 1'b1;
        run_search(cycles);
        expect_codes("reference open", 8, 9, 3'd2);
        reference_open = 1'b0;

        // pull-down too weak at every code
        reference = 400;
        run_search(cycles);
        expect_codes("pull-down weak at code 31", 8, 9, 3'd2);

        // pull-up too weak at every code
        reference = 260; pu_skew = -200;
        run_search(cycles);
        expect_codes("pull-up weak at code 31", 8, 9, 3'd4);

        // pull-up too strong at every code
        pu_skew = 200;
        run_search(cycles);
        expect_codes("pull-up strong at code 0", 8, 9, 3'd4);
        pu_skew = 0;

        // time-outs in each search keep the previous codes
        timeout_cycles = 16'd20;
        run_search(cycles);
        expect_codes("pull-down time-out", 8, 9, 3'd1);
        timeout_cycles = 16'd45;
        run_search(cycles);
        expect_codes("pull-up time-out", 8, 9, 3'd3);

        // a reset in mid-search
        timeout_cycles = 16'd2000;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (30) @(negedge clk);
        rst_n = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        cases++;
        if (busy || done || pd_code !== 5'd16 || pu_code !== 5'd16 || pad_comp_clk) begin
            $display("FAIL reset in mid-search");
            failures++;
        end

        $display("longest search %0d cycles", longest);
        $display("zq_ctrl_tb cases %0d failures %0d", cases, failures);
        $finish;
    end

endmodule
