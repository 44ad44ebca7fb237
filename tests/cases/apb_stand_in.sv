// ----------------------------------------------------------------------------
// apb_stand_in.sv : APB slave with one register and three faulty addresses
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// 0x00 holds a word, 0x04 answers with PSLVERR, 0x08 inserts one wait state
// and 0x0C reads X.
module apb_stand_in (
    input  logic        clk,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr
);

    logic [31:0] word;
    logic        waited;

    initial begin
        word   = '0;
        waited = 1'b0;
    end

    always_ff @(posedge clk) begin
        waited <= psel && penable && paddr == 8'h08 && !waited;
        if (psel && penable && pwrite && pready && paddr == 8'h00) word <= pwdata;
    end

    assign pready  = !(psel && penable && paddr == 8'h08 && !waited);
    assign pslverr = psel && penable && paddr == 8'h04;
    assign prdata  = paddr == 8'h0C ? 32'hxxxxxxxx : paddr == 8'h00 ? word : 32'h0;

endmodule
