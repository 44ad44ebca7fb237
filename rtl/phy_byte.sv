// ----------------------------------------------------------------------------
// phy_byte.sv : logic of one DQ byte, eight DQ and one DQS
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module phy_byte #(
    parameter int READ_LATENCY = 2
) (
    // word clock from the serialiser, and reset
    input  logic             wclk,
    input  logic             rst_n,
    output logic             clk,

    // APB, on clk
    input  logic             psel,
    input  logic             penable,
    input  logic             pwrite,
    input  logic [7:0]       paddr,
    input  logic [31:0]      pwdata,
    output logic [31:0]      prdata,
    output logic             pready,
    output logic             pslverr,

    // controller data, on clk
    input  logic             user_write_valid,
    input  logic [7:0][15:0] user_write_data,
    output logic [7:0]       user_read_valid,
    output logic [7:0][15:0] user_read_data,

    // training commands to the DRAM command path, on clk
    output logic             dram_write,
    output logic             dram_read,
    output logic [1:0]       dram_address,
    output logic             dram_short,

    // static codes and enables to the lane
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

    // word clock side of the lane
    output logic             gate_en,
    output logic             write_valid,
    output logic [7:0][7:0]  write_data,

    // deserialiser words, one rclk rising edge each
    input  logic [7:0]       rclk,
    input  logic [7:0][7:0]  read_data,

    // ZQ replicas and comparators
    input  logic             zq_pad_high,
    input  logic             zq_inner_high,
    output logic             zq_replica_en,
    output logic             zq_pad_clk,
    output logic             zq_inner_clk,
    output logic [4:0]       zq_pd_trial,
    output logic [4:0]       zq_pu_trial
);

    // ========================================================================
    // Reset and clocks
    // ========================================================================

    logic reset_meta;
    logic wclk_rst_n;

    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            wclk_rst_n <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            wclk_rst_n <= reset_meta;
        end
    end

    // clk is wclk divided by two here, so every clk edge is a known wclk
    // edge whatever phase the divider starts in. A twin of the divider
    // gives the wclk logic its phase, so the clock net drives no data pin.
    logic clk_phase;

    always_ff @(posedge wclk or negedge wclk_rst_n) begin
        if (!wclk_rst_n) begin
            clk       <= 1'b0;
            clk_phase <= 1'b0;
        end else begin
            clk       <= ~clk;
            clk_phase <= ~clk_phase;
        end
    end

    // ========================================================================
    // Registers and sequencer
    // ========================================================================

    logic             command_train;
    logic             command_wake;
    logic             command_idle;
    logic             user_read;
    logic             user_short;
    logic [4:0]       step_enable;
    logic             periodic_enable;
    logic [15:0]      periodic_interval;
    logic [15:0]      timeout_cycles;
    logic [7:0]       read_window;
    logic [7:0]       startup_cycles;
    logic [5:0]       gate_strobe;
    logic             store_write;
    logic [4:0]       store_field;
    logic [31:0]      store_data;
    logic             sweep_valid;
    logic [5:0]       sweep_code;
    logic [7:0]       sweep_pass;

    logic             busy;
    logic             active;
    logic             retrain_request;
    logic             truncated;
    logic [5:0]       state_code;
    logic [3:0]       error_step;
    logic [3:0]       error_cause;
    logic [2:0]       check_moves;
    logic [15:0]      trim_limited;
    logic [15:0]      train_cycles;
    logic [15:0]      wake_cycles;
    logic [5:0]       window_low;
    logic [5:0]       window_high;
    logic [7:0][2:0]  stored_slip;
    logic [2:0]       edge_pin;
    logic [5:0]       pin_low;
    logic [5:0]       pin_high;
    logic [7:0][5:0]  vref_fail_low;
    logic [7:0][5:0]  vref_fail_high;
    logic [3:0]       gate_code;
    logic [7:0][4:0]  trim_code_even;
    logic [7:0][4:0]  trim_code_odd;

    logic             zq_start;
    logic             zq_busy;
    logic             zq_done;
    logic [2:0]       zq_error;
    logic [4:0]       zq_pd_code;
    logic [4:0]       zq_pu_code;

    logic [1:0]       pattern;
    logic             pattern_load;
    logic             pattern_next;
    logic             train_write;
    logic             read_start;
    logic             columns_keep;
    logic             user_reading;
    logic [7:0]       unpack_valid;
    logic [7:0][2:0]  read_slip;
    logic [4:0]       burst_words;
    logic [7:0]       burst_bits;
    logic [7:0][7:0]  slip_error;
    logic [7:0]       even_error;
    logic [7:0]       odd_error;
    logic [7:0]       burst_done;
    logic [7:0]       overflow;
    logic [7:0][7:0]  pattern_byte;
    logic             pattern_step;

    phy_regs registers (
        .clk, .rst_n(wclk_rst_n),
        .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
        .command_train, .command_wake, .command_idle, .user_read, .user_short,
        .step_enable, .periodic_enable, .periodic_interval, .timeout_cycles,
        .read_window, .startup_cycles, .gate_strobe,
        .store_write, .store_field, .store_data,
        .busy, .active, .retrain_request, .truncated, .zq_busy, .zq_error,
        .overflow(|overflow), .state_code, .error_step, .error_cause, .check_moves,
        .train_cycles, .wake_cycles, .pd_code, .odt_code, .strobe_code, .gate_code,
        .window_low, .window_high, .slip(stored_slip), .vref_code,
        .trim_even(trim_code_even), .trim_odd(trim_code_odd),
        .edge_pin, .pin_low, .pin_high, .vref_fail_low, .vref_fail_high, .trim_limited,
        .sweep_valid, .sweep_code, .sweep_pass
    );

    train_seq sequencer (
        .clk, .rst_n(wclk_rst_n),
        .command_train, .command_wake, .command_idle, .user_read, .user_short,
        .step_enable, .periodic_enable, .periodic_interval, .timeout_cycles,
        .read_window, .startup_cycles, .gate_strobe,
        .store_write, .store_field, .store_data,
        .zq_start, .zq_busy, .zq_done, .zq_error, .zq_pd_code, .zq_pu_code,
        .pd_code, .odt_code, .vref_code, .trim_even(trim_code_even), .trim_odd(trim_code_odd),
        .strobe_code, .gate_code, .rx_en,
        .dram_write, .dram_read, .dram_address, .dram_short,
        .pattern, .pattern_load, .pattern_next, .write_valid(train_write),
        .read_start, .columns_keep, .user_reading, .read_slip, .burst_words, .burst_bits,
        .slip_error, .even_error, .odd_error, .burst_done,
        .busy, .active, .state_code, .error_step, .error_cause, .retrain_request, .truncated,
        .stored_slip, .window_low, .window_high, .edge_pin, .pin_low, .pin_high,
        .vref_fail_low, .vref_fail_high, .train_cycles, .wake_cycles, .check_moves, .trim_limited,
        .sweep_valid, .sweep_code, .sweep_pass
    );

    zq_ctrl zq (
        .clk, .rst_n(wclk_rst_n),
        .start(zq_start),
        .timeout_cycles,
        .pad_high(zq_pad_high),
        .inner_high(zq_inner_high),
        .replica_en(zq_replica_en),
        .pad_comp_clk(zq_pad_clk),
        .inner_comp_clk(zq_inner_clk),
        .pd_trial(zq_pd_trial),
        .pu_trial(zq_pu_trial),
        .pd_code(zq_pd_code),
        .pu_code(zq_pu_code),
        .busy(zq_busy),
        .done(zq_done),
        .error(zq_error)
    );

    assign odt_en     = rx_en;

    // ========================================================================
    // Slicer trim pins
    // ========================================================================

    // The sequencer and the registers keep the trims as signed codes in two's
    // complement, while rx_slicer takes sign and size: t4 high for a code of 0
    // or more, which loads the inp side and raises the threshold, and t3..t0
    // the size. -16 has no size of its own, so it is driven as -15.
    function automatic logic [4:0] slicer_pins(input logic [4:0] code);
        if (!code[4])         return {1'b1, code[3:0]};
        if (code == 5'b10000) return 5'b01111;
        return {1'b0, 4'(-code)};
    endfunction

    for (genvar pin = 0; pin < 8; pin++) begin : trims
        assign trim_even[pin] = slicer_pins(trim_code_even[pin]);
        assign trim_odd[pin]  = slicer_pins(trim_code_odd[pin]);
    end

    // Check and training reads share the read path and stay inside the byte.
    assign user_read_valid = user_reading ? unpack_valid : 8'd0;
    assign gate_shift = gate_code[3:2];
    assign gate_phase = gate_code[1:0];

    // ========================================================================
    // Write path
    // ========================================================================

    // The generator steps with every training byte sent, so it follows
    // write_valid and needs no pattern_next of its own.
    prbs7_gen patterns (
        .clk(wclk), .rst_n(wclk_rst_n), .pattern,
        .load(clk_phase && pattern_load), .step(pattern_step),
        .bytes(pattern_byte)
    );

    wr_pack packer (
        .wclk, .wclk_rst_n, .clk_phase,
        .train_valid(train_write),
        .user_valid(user_write_valid), .user_data(user_write_data),
        .train_byte(pattern_byte), .train_step(pattern_step),
        .out_valid(write_valid),
        .out_data(write_data)
    );

    // ========================================================================
    // Read gate, launched on wclk
    // ========================================================================

    logic       gate_request;
    logic [5:0] gate_count;

    // The read command is taken on the wclk edge that ends clk's high half,
    // as in wr_pack. The gate then opens READ_LATENCY word-clock cycles
    // later, and the transistor cell places it finer by gate_shift and
    // gate_phase. The enable lasts exactly burst_words cycles, because the
    // cell closes the gate that long after it opened it, which falls inside
    // the postamble only for that length.
    always_ff @(posedge wclk or negedge wclk_rst_n) begin
        if (!wclk_rst_n) begin
            gate_request <= 1'b0;
            gate_count   <= '0;
            gate_en      <= 1'b0;
        end else begin
            gate_request <= clk_phase && dram_read;
            if (gate_request) begin
                gate_count <= 6'd1;
            end else if (gate_count != 6'd0) begin
                gate_count <= (gate_count == 6'(READ_LATENCY) + 6'(burst_words))
                              ? 6'd0 : gate_count + 6'd1;
            end
            gate_en <= (gate_count >= 6'(READ_LATENCY)) &&
                       (gate_count < 6'(READ_LATENCY) + 6'(burst_words));
        end
    end

    // ========================================================================
    // Pins
    // ========================================================================

    // The slips, the checkers' settings and the burst reset reach the
    // strobe domains from wclk registers, so they cross to rclk as the
    // synchronised reset does. They change only between bursts, while rclk
    // is still, and well before the next burst's first strobe edge. The
    // checkers' results cross back through the FIFO's own bound and are
    // read only once the burst's last pair has crossed.
    logic [7:0][2:0] strobe_slip;
    logic [1:0]      strobe_pattern;
    logic            strobe_keep;
    logic [4:0]      strobe_bytes;
    logic            burst_rst_n;

    always_ff @(posedge wclk or negedge wclk_rst_n) begin
        if (!wclk_rst_n) begin
            strobe_slip    <= '0;
            strobe_pattern <= '0;
            strobe_keep    <= 1'b0;
            strobe_bytes   <= '0;
            burst_rst_n    <= 1'b0;
        end else begin
            strobe_slip    <= read_slip;
            strobe_pattern <= pattern;
            strobe_keep    <= columns_keep;
            strobe_bytes   <= burst_words - 5'd1;
            burst_rst_n    <= !(clk_phase && dram_read);
        end
    end

    for (genvar pin = 0; pin < 8; pin++) begin : lane
        logic [15:0] pair;
        logic [2:0]  level;
        logic        pop;
        logic        first_word;
        logic [7:0]  burst_byte;
        logic [7:0]  byte_before;

        prbs7 #(.PIN(pin)) pattern_unit (
            .rclk(rclk[pin]), .rclk_rst_n(wclk_rst_n), .pattern(strobe_pattern),
            .keep(strobe_keep), .slip_odd(strobe_slip[pin][0]), .burst_bytes(strobe_bytes),
            .first(first_word), .rx_byte(burst_byte), .rx_before(byte_before),
            .slip_error(slip_error[pin]), .even_error(even_error[pin]),
            .odd_error(odd_error[pin])
        );

        rd_fifo fifo (
            .rclk(rclk[pin]), .rclk_rst_n(wclk_rst_n), .burst_rst_n,
            .wdata(read_data[pin]), .slip(strobe_slip[pin]),
            .first_word, .slipped(burst_byte), .low_byte(byte_before),
            .clk, .rst_n(wclk_rst_n), .flush(read_start), .pop,
            .rdata(pair), .level, .overflow(overflow[pin])
        );

        rd_unpack unpack (
            .clk, .rst_n(wclk_rst_n), .start(read_start), .burst_words,
            .level, .pair, .pop,
            .out_valid(unpack_valid[pin]), .out_word(user_read_data[pin]),
            .burst_done(burst_done[pin])
        );
    end

endmodule
