// ----------------------------------------------------------------------------
// sweep_window.sv : common strobe window and pin edges, tracked per code
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sweep_window (
    input  logic             clk,
    input  logic             rst_n,

    // one completed strobe code a step, in code order from 0
    input  logic             clear,
    input  logic             step,
    input  logic [5:0]       code,
    input  logic [7:0]       pass,

    // chosen window, valid after code 63, and one pin's run around it,
    // valid once busy has fallen after code 63
    output logic             busy,
    output logic             found,
    output logic             whole,
    output logic [5:0]       low,
    output logic [5:0]       high,
    output logic [5:0]       centre,
    input  logic [2:0]       edge_pin,
    output logic [5:0]       pin_low,
    output logic [5:0]       pin_high
);

    // Candidates in code order are the run starting at code 0 (the head,
    // cut at the sweep's start), the first whole run, and the run reaching
    // code 63 (the tail). A whole run ends the search. Otherwise the wider
    // cut run wins, the head on a tie.
    logic [7:0]       prev;
    logic             every_now;
    logic             every_prev;

    logic [5:0]       run_start;
    logic             late_started;
    logic             whole_found;
    logic [5:0]       whole_high;
    logic             head_found;
    logic [5:0]       head_high;
    logic             tail_found;

    assign every_now  = &pass;
    assign every_prev = &prev;

    // ========================================================================
    // Runs
    // ========================================================================

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            prev          <= '0;
            run_start     <= '0;
            late_started  <= 1'b0;
            whole_found   <= 1'b0;
            whole_high    <= '0;
            head_found    <= 1'b0;
            head_high     <= '0;
            tail_found    <= 1'b0;
        end else if (clear) begin
            prev          <= '0;
            late_started  <= 1'b0;
            whole_found   <= 1'b0;
            head_found    <= 1'b0;
            tail_found    <= 1'b0;
        end else if (step) begin
            prev <= pass;

            if (every_now && !every_prev && !whole_found) begin
                run_start <= code;
                if (code != 6'd0) late_started <= 1'b1;
            end

            // run ends
            if (every_prev && !every_now && !whole_found) begin
                if (run_start != 6'd0) begin
                    whole_found <= 1'b1;
                    whole_high  <= code - 6'd1;
                end else begin
                    head_found <= 1'b1;
                    head_high  <= code - 6'd1;
                end
            end

            if (every_now && code == 6'd63 && !whole_found) begin
                if (every_prev && run_start == 6'd0) begin
                    head_found <= 1'b1;
                    head_high  <= 6'd63;
                end else begin
                    tail_found <= 1'b1;
                end
            end
        end
    end

    // ========================================================================
    // Chosen window
    // ========================================================================

    logic head_chosen;

    assign head_chosen = !whole_found && head_found &&
                         (!tail_found || 6'd63 - run_start <= head_high);
    assign found       = whole_found || head_found || tail_found;
    assign whole       = whole_found;
    assign low         = head_chosen ? 6'd0 : run_start;
    assign high        = whole_found ? whole_high : head_chosen ? head_high : 6'd63;
    assign centre      = 6'((7'(low) + 7'(high)) >> 1);


    // ========================================================================
    // Pin runs
    // ========================================================================

    // Each pin's run start, its high edge around the tracked run and the
    // head's own high edge sit on a ring that turns every cycle, with pin
    // (turn + i) mod 8 at place i, so that no pin needs logic of its own.
    // After a step every pin passes place 0 once and takes that code's
    // update there. After code 63 a second turn writes the chosen window's
    // edges into the start and high registers. Steps must come at least 17
    // cycles apart.
    logic [2:0]       turn;
    logic [4:0]       updates;
    logic [5:0]       step_code;
    logic [7:0]       step_prev;
    logic             step_new_run;
    logic             step_frozen;
    logic             step_head_found;
    logic             step_last;
    logic             write_back;

    logic [7:0][5:0]  ring_start;
    logic [7:0][5:0]  ring_high;
    logic [7:0][5:0]  ring_head;
    logic [7:0]       ring_open;
    logic [7:0]       ring_follow;

    logic [5:0]       next_start;
    logic [5:0]       next_high;
    logic [5:0]       next_head;
    logic             next_open;
    logic             next_follow;
    logic [2:0]       edge_place;

    assign busy       = (updates != 5'd0);
    assign write_back = step_last && (updates <= 5'd8);

    // update of the pin at place 0, whose pass bit prev still holds
    always_comb begin
        next_start  = ring_start[0];
        next_high   = ring_high[0];
        next_head   = ring_head[0];
        next_open   = ring_open[0];
        next_follow = ring_follow[0];
        if (busy && !write_back) begin
            // A pin's run start is frozen once a run away from code 0 is
            // tracked, because that run's low edges are read from it.
            if (!step_frozen && !step_prev[turn]) next_start = step_code;

            if (ring_open[0]) begin
                if (prev[turn]) next_high = step_code;
                else            next_open = 1'b0;
            end

            // A run after the head keeps the head's closed pins apart. The
            // head's open pins pass on into the new run and share its edges.
            if (step_new_run) begin
                next_high = step_code;
                next_open = 1'b1;
                if (step_head_found) begin
                    next_head   = ring_high[0];
                    next_follow = ring_open[0];
                end
            end
        end else if (busy && head_chosen) begin
            next_start = 6'd0;
            if (!ring_follow[0]) next_high = ring_head[0];
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            turn            <= '0;
            updates         <= '0;
            step_code       <= '0;
            step_prev       <= '0;
            step_new_run    <= 1'b0;
            step_frozen     <= 1'b0;
            step_head_found <= 1'b0;
            step_last       <= 1'b0;
            ring_start      <= '0;
            ring_high       <= '0;
            ring_head       <= '0;
            ring_open       <= '0;
            ring_follow     <= '1;
        end else begin
            turn <= turn + 3'd1;
            for (int place = 0; place < 7; place++) begin
                ring_start[place]  <= ring_start[place + 1];
                ring_high[place]   <= ring_high[place + 1];
                ring_head[place]   <= ring_head[place + 1];
                ring_open[place]   <= ring_open[place + 1] && !clear;
                ring_follow[place] <= ring_follow[place + 1] || clear;
            end
            ring_start[7]  <= next_start;
            ring_high[7]   <= next_high;
            ring_head[7]   <= next_head;
            ring_open[7]   <= next_open && !clear;
            ring_follow[7] <= next_follow || clear;

            if (clear) begin
                updates <= '0;
            end else if (step) begin
                updates         <= (code == 6'd63) ? 5'd16 : 5'd8;
                step_code       <= code;
                step_prev       <= prev;
                step_new_run    <= every_now && !every_prev && !whole_found;
                step_frozen     <= late_started;
                step_head_found <= head_found;
                step_last       <= (code == 6'd63);
            end else if (busy) begin
                updates <= updates - 5'd1;
            end
        end
    end

    assign edge_place = edge_pin - turn;
    assign pin_low    = ring_start[edge_place];
    assign pin_high   = ring_high[edge_place];

endmodule
