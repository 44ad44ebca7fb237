// ----------------------------------------------------------------------------
// phy_regs.sv : APB register block of the byte
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module phy_regs (
    input  logic             clk,
    input  logic             rst_n,

    // APB
    input  logic             psel,
    input  logic             penable,
    input  logic             pwrite,
    input  logic [7:0]       paddr,
    input  logic [31:0]      pwdata,
    output logic [31:0]      prdata,
    output logic             pready,
    output logic             pslverr,

    // control
    output logic             command_train,
    output logic             command_wake,
    output logic             command_idle,
    output logic             user_read,
    output logic             user_short,
    output logic [4:0]       step_enable,
    output logic             periodic_enable,
    output logic [15:0]      periodic_interval,
    output logic [15:0]      timeout_cycles,
    output logic [7:0]       read_window,
    output logic [7:0]       startup_cycles,
    output logic [5:0]       gate_strobe,
    output logic             store_write,
    output logic [4:0]       store_field,
    output logic [31:0]      store_data,

    // status and codes
    input  logic             busy,
    input  logic             active,
    input  logic             retrain_request,
    input  logic             truncated,
    input  logic             zq_busy,
    input  logic [2:0]       zq_error,
    input  logic             overflow,
    input  logic [5:0]       state_code,
    input  logic [3:0]       error_step,
    input  logic [3:0]       error_cause,
    input  logic [2:0]       check_moves,
    input  logic [15:0]      train_cycles,
    input  logic [15:0]      wake_cycles,
    input  logic [4:0]       pd_code,
    input  logic [4:0]       odt_code,
    input  logic [5:0]       strobe_code,
    input  logic [3:0]       gate_code,
    input  logic [5:0]       window_low,
    input  logic [5:0]       window_high,
    input  logic [7:0][2:0]  slip,
    input  logic [7:0][5:0]  vref_code,
    input  logic [7:0][4:0]  trim_even,
    input  logic [7:0][4:0]  trim_odd,
    output logic [2:0]       edge_pin,
    input  logic [5:0]       pin_low,
    input  logic [5:0]       pin_high,
    input  logic [7:0][5:0]  vref_fail_low,
    input  logic [7:0][5:0]  vref_fail_high,
    input  logic [15:0]      trim_limited,
    input  logic             sweep_valid,
    input  logic [5:0]       sweep_code,
    input  logic [7:0]       sweep_pass
);

    // ========================================================================
    // Addresses
    // ========================================================================

    localparam logic [7:0] CONTROL   = 8'h00;
    localparam logic [7:0] ENABLE    = 8'h04;
    localparam logic [7:0] STATUS    = 8'h08;
    localparam logic [7:0] TIMEOUT   = 8'h0C;
    localparam logic [7:0] WAKE      = 8'h10;
    localparam logic [7:0] PERIODIC  = 8'h14;
    localparam logic [7:0] CYCLES    = 8'h18;
    localparam logic [7:0] UNITS     = 8'h20;
    localparam logic [7:0] STROBE    = 8'h24;
    localparam logic [7:0] SLIP      = 8'h28;
    localparam logic [7:0] PIN_CODES = 8'h40;
    localparam logic [7:0] PIN_EDGES = 8'h60;
    localparam logic [7:0] SWEEP     = 8'h80;
    localparam logic [7:0] LIMITED   = 8'h88;

    logic write_access;
    logic read_access;

    assign pready       = 1'b1;
    assign pslverr      = 1'b0;
    assign write_access = psel && penable && pwrite;
    assign read_access  = psel && !pwrite;

    // ========================================================================
    // Writes
    // ========================================================================

    // Stored codes go to the sequencer in the access cycle itself, and it
    // takes them only while it rests.
    assign store_write = write_access && (paddr == UNITS || paddr == STROBE || paddr == SLIP ||
                                          paddr[7:5] == PIN_CODES[7:5]);
    assign store_field = paddr[6] ? {2'b01, paddr[4:2]} : {3'b000, paddr[3:2]};
    assign store_data  = pwdata;

    // The window tracker gives the edges of one pin, the one addressed.
    assign edge_pin = paddr[4:2];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            command_train     <= 1'b0;
            command_wake      <= 1'b0;
            command_idle      <= 1'b0;
            user_read         <= 1'b0;
            user_short        <= 1'b0;
            step_enable       <= 5'b11111;
            periodic_enable   <= 1'b0;
            periodic_interval <= 16'd1000;
            timeout_cycles    <= 16'd20000;
            read_window       <= 8'd48;
            startup_cycles    <= 8'd20;
            gate_strobe       <= 6'd32;
        end else begin
            command_train <= 1'b0;
            command_wake  <= 1'b0;
            command_idle  <= 1'b0;
            user_read     <= 1'b0;

            if (write_access) begin
                case (paddr)
                    CONTROL: begin
                        command_train <= pwdata[0];
                        command_wake  <= pwdata[1];
                        command_idle  <= pwdata[2];
                        user_read     <= pwdata[3];
                        user_short    <= pwdata[4];
                    end
                    ENABLE: begin
                        step_enable     <= pwdata[4:0];
                        periodic_enable <= pwdata[8];
                    end
                    TIMEOUT: begin
                        timeout_cycles <= pwdata[15:0];
                        read_window    <= pwdata[23:16];
                    end
                    WAKE: begin
                        startup_cycles <= pwdata[7:0];
                        gate_strobe    <= pwdata[13:8];
                    end
                    PERIODIC:  periodic_interval <= pwdata[15:0];
                    default: ;
                endcase
            end
        end
    end

    // ========================================================================
    // Reads
    // ========================================================================

    always_comb begin
        prdata = '0;
        if (read_access) begin
            case (paddr)
                ENABLE:    prdata = {23'd0, periodic_enable, 3'd0, step_enable};
                STATUS:    prdata = {1'b0, check_moves, 1'b0, zq_error, error_cause, error_step,
                                     2'b00, state_code, 2'b00, overflow, zq_busy, truncated,
                                     retrain_request, active, busy};
                TIMEOUT:   prdata = {8'd0, read_window, timeout_cycles};
                WAKE:      prdata = {18'd0, gate_strobe, startup_cycles};
                PERIODIC:  prdata = {16'd0, periodic_interval};
                CYCLES:    prdata = {wake_cycles, train_cycles};
                UNITS:     prdata = {19'd0, odt_code, 3'd0, pd_code};
                STROBE:    prdata = {truncated, 1'b0, window_high, 2'b00, window_low, 4'd0,
                                     gate_code, 2'b00, strobe_code};
                SLIP:      prdata = {8'd0, slip};
                SWEEP:     prdata = {15'd0, sweep_valid, sweep_pass, 2'b00, sweep_code};
                LIMITED:   prdata = {16'd0, trim_limited};
                default: begin
                    if (paddr[7:5] == PIN_CODES[7:5]) begin
                        prdata = {11'd0, trim_odd[paddr[4:2]], 3'd0, trim_even[paddr[4:2]],
                                  2'b00, vref_code[paddr[4:2]]};
                    end else if (paddr[7:5] == PIN_EDGES[7:5]) begin
                        prdata = {2'b00, vref_fail_high[paddr[4:2]], 2'b00, vref_fail_low[paddr[4:2]],
                                  2'b00, pin_high, 2'b00, pin_low};
                    end
                end
            endcase
        end
    end

endmodule
