// ----------------------------------------------------------------------------
// trim_pins_tb.sv : slicer trim pins of phy_byte for every stored code
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module trim_pins_tb;

    localparam logic [7:0] PIN_CODES = 8'h40;
    localparam int         PINS      = 8;
    localparam int         CODES     = 32;

    logic            wclk;
    logic            rst_n;
    logic            clk;
    logic            psel;
    logic            penable;
    logic            pwrite;
    logic [7:0]      paddr;
    logic [31:0]     pwdata;
    logic [7:0][4:0] trim_even;
    logic [7:0][4:0] trim_odd;

    // the byte at rest: no data, strobes or ZQ answers
    phy_byte dut (
        .wclk, .rst_n, .clk,
        .psel, .penable, .pwrite, .paddr, .pwdata,
        .prdata(), .pready(), .pslverr(),
        .user_write_valid(1'b0), .user_write_data('0),
        .user_read_valid(), .user_read_data(),
        .dram_write(), .dram_read(), .dram_address(), .dram_short(),
        .pd_code(), .odt_code(), .vref_code(), .trim_even, .trim_odd,
        .strobe_code(), .gate_shift(), .gate_phase(), .rx_en(), .odt_en(),
        .gate_en(), .write_valid(), .write_data(),
        .rclk('0), .read_data('0),
        .zq_pad_high(1'b0), .zq_inner_high(1'b0),
        .zq_replica_en(), .zq_pad_clk(), .zq_inner_clk(), .zq_pd_trial(), .zq_pu_trial()
    );

    initial begin
        wclk = 1'b0;
        forever #2.5 wclk = ~wclk;
    end

    // ========================================================================
    // APB
    // ========================================================================

    task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
        @(posedge clk);
        psel    <= 1'b1;
        penable <= 1'b0;
        pwrite  <= 1'b1;
        paddr   <= address;
        pwdata  <= data;
        @(posedge clk);
        penable <= 1'b1;
        @(posedge clk);
        psel    <= 1'b0;
        penable <= 1'b0;
        pwrite  <= 1'b0;
    endtask

    // ========================================================================
    // Every code on every slicer
    // ========================================================================

    // In each round every pin gets another pair of codes, so that over the
    // rounds each of the 16 slicers holds each code once, and the even and
    // odd slicers of a pin never hold the same code.
    function automatic logic signed [4:0] even_code(int round, int pin);
        return 5'((round + pin) % CODES - CODES / 2);
    endfunction

    function automatic logic signed [4:0] odd_code(int round, int pin);
        return 5'((round + pin + CODES / 2) % CODES - CODES / 2);
    endfunction

    int lines;

    initial begin
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
        paddr   = '0;
        pwdata  = '0;
        lines   = 0;

        rst_n = 1'b0;
        #40;
        rst_n = 1'b1;
        repeat (4) @(posedge clk);

        for (int round = 0; round < CODES; round++) begin
            for (int pin = 0; pin < PINS; pin++) begin
                apb_write(PIN_CODES + 8'(4 * pin),
                          {11'd0, odd_code(round, pin), 3'd0, even_code(round, pin), 2'd0, 6'd32});
            end
            repeat (2) @(posedge clk);
            for (int pin = 0; pin < PINS; pin++) begin
                $display("slicer = even pin = %0d code = %0d pins = %05b",
                         pin, even_code(round, pin), trim_even[pin]);
                $display("slicer = odd pin = %0d code = %0d pins = %05b",
                         pin, odd_code(round, pin), trim_odd[pin]);
                lines += 2;
            end
        end

        $display("slicers_reported = %0d", lines);
        $finish;
    end

endmodule
