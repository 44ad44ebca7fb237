// ----------------------------------------------------------------------------
// phy_byte_unknown.sv : phy_byte stand-in with eight unknown output bits
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// Known answer for the reset test: gate_en X throughout, prdata[3] Z
// throughout, rx_en X only in reset and zq_pd_trial X only from 5 us on.
module phy_byte (
    input  logic             wclk,
    input  logic             rst_n,
    output logic             clk,
    input  logic             psel,
    input  logic             penable,
    input  logic             pwrite,
    input  logic [7:0]       paddr,
    input  logic [31:0]      pwdata,
    output logic [31:0]      prdata,
    output logic             pready,
    output logic             pslverr,
    input  logic             user_write_valid,
    input  logic [7:0][15:0] user_write_data,
    output logic [7:0]       user_read_valid,
    output logic [7:0][15:0] user_read_data,
    output logic             dram_write,
    output logic             dram_read,
    output logic [1:0]       dram_address,
    output logic             dram_short,
    output logic [4:0]       pd_code,
    output logic [4:0]       odt_code,
    output logic [7:0][5:0]  vref_code,
    output logic [7:0][4:0]  trim_even,
    output logic [7:0][4:0]  trim_odd,
    output logic [5:0]       strobe_code,
    output logic [1:0]       gate_shift,
    output logic [1:0]       gate_phase,
    output logic             rx_en,
    output logic             odt_en,
    output logic             gate_en,
    output logic             write_valid,
    output logic [7:0][7:0]  write_data,
    input  logic [7:0]       rclk,
    input  logic [7:0][7:0]  read_data,
    input  logic             zq_pad_high,
    input  logic             zq_inner_high,
    output logic             zq_replica_en,
    output logic             zq_pad_clk,
    output logic             zq_inner_clk,
    output logic [4:0]       zq_pd_trial,
    output logic [4:0]       zq_pu_trial
);

    logic late;

    initial begin
        late = 1'b0;
        #5000 late = 1'b1;
    end

    assign clk             = wclk;
    assign prdata          = {28'd0, 1'bz, 3'd0};
    assign pready          = 1'b1;
    assign pslverr         = 1'b0;
    assign user_read_valid = '0;
    assign user_read_data  = '0;
    assign dram_write      = 1'b0;
    assign dram_read       = 1'b0;
    assign dram_address    = '0;
    assign dram_short      = 1'b0;
    assign pd_code         = '0;
    assign odt_code        = '0;
    assign vref_code       = '0;
    assign trim_even       = '0;
    assign trim_odd        = '0;
    assign strobe_code     = '0;
    assign gate_shift      = '0;
    assign gate_phase      = '0;
    assign rx_en           = rst_n ? 1'b0 : 1'bx;
    assign odt_en          = 1'b0;
    assign gate_en         = 1'bx;
    assign write_valid     = 1'b0;
    assign write_data      = '0;
    assign zq_replica_en   = 1'b0;
    assign zq_pad_clk      = 1'b0;
    assign zq_inner_clk    = 1'b0;
    assign zq_pd_trial     = late ? 5'bxxxxx : 5'd0;
    assign zq_pu_trial     = '0;

endmodule
