// ----------------------------------------------------------------------------
// wr_pack.sv : write words 16 to 8 at the word clock
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module wr_pack (
    input  logic             wclk,
    input  logic             wclk_rst_n,
    input  logic             clk_phase,

    // clk domain, launched on the clk rising edge
    input  logic             train_valid,
    input  logic             user_valid,
    input  logic [7:0][15:0] user_data,

    // training bytes, one a wclk edge while train_step
    input  logic [7:0][7:0]  train_byte,
    output logic             train_step,

    // wclk domain, to the serialisers
    output logic             out_valid,
    output logic [7:0][7:0]  out_data
);

    logic             take_user;
    logic             high_valid;
    logic             high_train;
    logic             high_user;
    logic             send_low;
    logic             send_high;
    logic             send_none;
    logic [7:0][7:0]  high_half;
    logic [7:0][7:0]  next_data;

    // Training words win over user words. Between bursts, and from reset,
    // every byte is all ones, so the serialiser holds the pull-down off and
    // the line stays released for the DRAM's reads.
    assign take_user  = user_valid && !train_valid;
    assign train_step = clk_phase ? train_valid : high_train;
    assign send_low   = clk_phase && take_user;
    assign send_high  = !clk_phase && high_user;
    assign send_none  = !train_step && !send_low && !send_high;

    // clk is wclk divided by two in this logic, so clk_phase is high during
    // the wclk period after each clk rising edge. The 16-bit word is taken
    // on the wclk edge that ends that period, a whole wclk period after its
    // launch and a whole period before the next.
    always_ff @(posedge wclk or negedge wclk_rst_n) begin
        if (!wclk_rst_n) begin
            high_train <= 1'b0;
            high_user  <= 1'b0;
            high_valid <= 1'b0;
            out_valid  <= 1'b0;
        end else if (clk_phase) begin
            high_train <= train_valid;
            high_user  <= take_user;
            high_valid <= train_valid || user_valid;
            out_valid  <= train_valid || user_valid;
        end else begin
            out_valid  <= high_valid;
        end
    end

    // The upper user bytes are taken on every wclk edge. The copy taken on
    // the edge that starts a clk cycle races the new word, and it is
    // replaced on the next edge before next_data takes it.
    //
    // Each byte reaches out_data one wclk period after out_valid announces
    // it, because ser_dqs takes the enable on the wclk edge that launches
    // the burst's first byte, in time to start the strobe's preamble.
    for (genvar pin = 0; pin < 8; pin++) begin : byte_lane
        always_ff @(posedge wclk or negedge wclk_rst_n) begin
            if (!wclk_rst_n) begin
                high_half[pin] <= '0;
                next_data[pin] <= '1;
                out_data[pin]  <= '1;
            end else begin
                high_half[pin] <= user_data[pin][15:8];
                next_data[pin] <= ({8{train_step}} & train_byte[pin])
                                | ({8{send_low}}   & user_data[pin][7:0])
                                | ({8{send_high}}  & high_half[pin])
                                | {8{send_none}};
                out_data[pin]  <= next_data[pin];
            end
        end
    end

endmodule
