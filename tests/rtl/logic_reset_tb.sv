// ----------------------------------------------------------------------------
// logic_reset_tb.sv : phy_byte outputs known after reset, random inputs
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_reset_tb;

    localparam int SEED    = 20261;
    localparam int SAMPLES = 4000;

    logic             wclk;
    logic             rst_n;
    logic             clk;
    logic             psel;
    logic             penable;
    logic             pwrite;
    logic [7:0]       paddr;
    logic [31:0]      pwdata;
    logic [31:0]      prdata;
    logic             pready;
    logic             pslverr;
    logic             user_write_valid;
    logic [7:0][15:0] user_write_data;
    logic [7:0]       user_read_valid;
    logic [7:0][15:0] user_read_data;
    logic             dram_write;
    logic             dram_read;
    logic [1:0]       dram_address;
    logic             dram_short;
    logic [4:0]       pd_code;
    logic [4:0]       odt_code;
    logic [7:0][5:0]  vref_code;
    logic [7:0][4:0]  trim_even;
    logic [7:0][4:0]  trim_odd;
    logic [5:0]       strobe_code;
    logic [1:0]       gate_shift;
    logic [1:0]       gate_phase;
    logic             rx_en;
    logic             odt_en;
    logic             gate_en;
    logic             write_valid;
    logic [7:0][7:0]  write_data;
    logic [7:0]       rclk;
    logic [7:0][7:0]  read_data;
    logic             zq_pad_high;
    logic             zq_inner_high;
    logic             zq_replica_en;
    logic             zq_pad_clk;
    logic             zq_inner_clk;
    logic [4:0]       zq_pd_trial;
    logic [4:0]       zq_pu_trial;

    phy_byte dut (.*);

    // every output of the byte, in one vector
`define BYTE_OUTPUTS clk, prdata, pready, pslverr, user_read_valid, user_read_data, \
                     dram_write, dram_read, dram_address, dram_short, pd_code, odt_code, \
                     vref_code, trim_even, trim_odd, strobe_code, gate_shift, gate_phase, \
                     rx_en, odt_en, gate_en, write_valid, write_data, \
                     zq_replica_en, zq_pad_clk, zq_inner_clk, zq_pd_trial, zq_pu_trial

    localparam int OUTPUT_BITS = $bits({`BYTE_OUTPUTS});

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown;

    assign outputs = {`BYTE_OUTPUTS};

    // ========================================================================
    // Random inputs, through reset and after it
    // ========================================================================

    int seed;

    initial begin
        seed = SEED;
        wclk = 1'b0;
        forever #2.5 wclk = ~wclk;
    end

    always begin
        #(1.0 + ($urandom(seed) % 7000) / 1000.0);
        psel             = $urandom(seed);
        penable          = $urandom(seed);
        pwrite           = $urandom(seed);
        paddr            = 8'($urandom(seed)) & 8'hFC;
        pwdata           = $urandom(seed);
        user_write_valid = $urandom(seed);
        user_write_data  = {$urandom(seed), $urandom(seed), $urandom(seed), $urandom(seed)};
        rclk             = $urandom(seed);
        read_data        = {$urandom(seed), $urandom(seed)};
        zq_pad_high      = $urandom(seed);
        zq_inner_high    = $urandom(seed);
    end

    // ========================================================================
    // Reset, then every output bit sampled
    // ========================================================================

    // The bit loop is slow in Icarus, so it runs only on a sample that holds
    // an unknown bit.
    task automatic sample_outputs();
        if (!$isunknown(outputs)) return;
        for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++) begin
            if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) begin
                unknown[bit_index] = 1'b1;
            end
        end
    endtask

    // Sampling starts once the random inputs have taken their first values
    // (at most 8 ns) and reset is low, and goes on through reset.
    int in_reset;

    initial begin
        unknown  = '0;
        in_reset = 0;
        rst_n    = 1'b1;
        #3.3;
        rst_n = 1'b0;
        #5.0;
        while ($realtime < 220.3 - 3.0) begin
            #(1.3 + (in_reset % 5) * 0.7);
            sample_outputs();
            in_reset++;
        end
        #3.0;
        rst_n = 1'b1;

        for (int sample = 0; sample < SAMPLES; sample++) begin
            #(1.3 + (sample % 5) * 0.7);
            sample_outputs();
        end

        $display("outputs_checked = %0d", OUTPUT_BITS);
        $display("samples_in_reset = %0d", in_reset);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
