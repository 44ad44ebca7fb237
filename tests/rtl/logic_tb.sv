// ----------------------------------------------------------------------------
// logic_tb.sv : phy_byte with the bench DRAM's read word playback
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_tb;

    localparam int MAX_WORDS = 24;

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

    // ========================================================================
    // Word clock
    // ========================================================================

    // The bench sets the word clock's start time, so the divider and the
    // read bursts meet it at a phase of the bench's choosing.
    logic       wclk_run;
    logic [7:0] wclk_delay_ps;

    initial begin
        wclk     = 1'b0;
        wclk_run = 1'b0;
        wait (wclk_run);
        #(real'(wclk_delay_ps) / 1000.0);
        forever #2.5 wclk = ~wclk;
    end

    // ========================================================================
    // Read word playback
    // ========================================================================

    // The bench loads each pin's words, its word count and the time of its
    // first rclk edge, then toggles play. Every pin plays on its own, so the
    // rclk edges keep the phases that the bench chose.
    logic [8*MAX_WORDS*8-1:0] burst;
    logic [7:0][4:0]          burst_count;
    logic [7:0][15:0]         first_edge_ps;
    logic                     play;

    initial begin
        play        = 1'b0;
        burst       = '0;
        burst_count = '0;
        rclk        = '0;
        read_data   = '0;
    end

    for (genvar pin = 0; pin < 8; pin++) begin : playback
        always @(play) begin
            if (first_edge_ps[pin] > 16'd1000) #((real'(first_edge_ps[pin]) - 1000.0) / 1000.0);
            for (int word = 0; word < burst_count[pin]; word++) begin
                read_data[pin] = burst[(pin * MAX_WORDS + word) * 8 +: 8];
                #1;
                rclk[pin] = 1'b1;
                #2.5;
                rclk[pin] = 1'b0;
                #1.5;
            end
        end
    end

endmodule
