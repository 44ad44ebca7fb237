// ----------------------------------------------------------------------------
// train_seq.sv : calibration, training, idle and wake sequencer
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module train_seq (
    input  logic             clk,
    input  logic             rst_n,

    // commands and settings from the register block
    input  logic             command_train,
    input  logic             command_wake,
    input  logic             command_idle,
    input  logic             user_read,
    input  logic             user_short,
    input  logic [4:0]       step_enable,
    input  logic             periodic_enable,
    input  logic [15:0]      periodic_interval,
    input  logic [15:0]      timeout_cycles,
    input  logic [7:0]       read_window,
    input  logic [7:0]       startup_cycles,
    input  logic [5:0]       gate_strobe,

    // stored codes written over APB while the sequencer rests
    input  logic             store_write,
    input  logic [4:0]       store_field,
    input  logic [31:0]      store_data,

    // ZQ search
    output logic             zq_start,
    input  logic             zq_busy,
    input  logic             zq_done,
    input  logic [2:0]       zq_error,
    input  logic [4:0]       zq_pd_code,
    input  logic [4:0]       zq_pu_code,

    // codes and enables to the lane
    output logic [4:0]       pd_code,
    output logic [4:0]       odt_code,
    output logic [7:0][5:0]  vref_code,
    output logic [7:0][4:0]  trim_even,
    output logic [7:0][4:0]  trim_odd,
    output logic [5:0]       strobe_code,
    output logic [3:0]       gate_code,
    output logic             rx_en,

    // DRAM commands and write data
    output logic             dram_write,
    output logic             dram_read,
    output logic [1:0]       dram_address,
    output logic             dram_short,
    output logic [1:0]       pattern,
    output logic             pattern_load,
    output logic             pattern_next,
    output logic             write_valid,

    // read path of the eight pins
    output logic             read_start,
    output logic             columns_keep,
    output logic             user_reading,
    output logic [7:0][2:0]  read_slip,
    output logic [4:0]       burst_words,
    output logic [7:0]       burst_bits,
    input  logic [7:0][7:0]  slip_error,
    input  logic [7:0]       even_error,
    input  logic [7:0]       odd_error,
    input  logic [7:0]       burst_done,

    // results and status
    output logic             busy,
    output logic             active,
    output logic [5:0]       state_code,
    output logic [3:0]       error_step,
    output logic [3:0]       error_cause,
    output logic             retrain_request,
    output logic             truncated,
    output logic [7:0][2:0]  stored_slip,
    output logic [5:0]       window_low,
    output logic [5:0]       window_high,
    input  logic [2:0]       edge_pin,
    output logic [5:0]       pin_low,
    output logic [5:0]       pin_high,
    output logic [7:0][5:0]  vref_fail_low,
    output logic [7:0][5:0]  vref_fail_high,
    output logic [15:0]      train_cycles,
    output logic [15:0]      wake_cycles,
    output logic [2:0]       check_moves,
    output logic [15:0]      trim_limited,
    output logic             sweep_valid,
    output logic [5:0]       sweep_code,
    output logic [7:0]       sweep_pass
);

    // ========================================================================
    // Encodings
    // ========================================================================

    localparam logic [1:0] WALK_ONE  = 2'd0;
    localparam logic [1:0] WALK_ZERO = 2'd1;
    localparam logic [1:0] ALTERNATE = 2'd2;
    localparam logic [1:0] PRBS      = 2'd3;

    localparam int STEP_WRITE  = 0;
    localparam int STEP_ZQ     = 1;
    localparam int STEP_GATE   = 2;
    localparam int STEP_STROBE = 3;
    localparam int STEP_VREF   = 4;

    localparam logic [3:0] AT_ZQ       = 4'd1;
    localparam logic [3:0] AT_WRITE    = 4'd2;
    localparam logic [3:0] AT_GATE     = 4'd3;
    localparam logic [3:0] AT_STROBE   = 4'd4;
    localparam logic [3:0] AT_VREF     = 4'd5;
    localparam logic [3:0] AT_TRIM     = 4'd6;
    localparam logic [3:0] AT_WAKE     = 4'd7;
    localparam logic [3:0] AT_PERIODIC = 4'd8;

    localparam logic [3:0] CAUSE_TIMEOUT   = 4'd1;
    localparam logic [3:0] CAUSE_NONE      = 4'd2;
    localparam logic [3:0] CAUSE_RANGE     = 4'd3;
    localparam logic [3:0] CAUSE_GATE      = 4'd5;
    localparam logic [3:0] CAUSE_CHECK     = 4'd6;

    localparam logic [4:0] LONG_WORDS  = 5'd19;
    localparam logic [4:0] SHORT_WORDS = 5'd3;
    localparam logic [7:0] LONG_BITS   = 8'd144;
    localparam logic [7:0] SHORT_BITS  = 8'd16;
    localparam logic [3:0] WRITE_CYCLES = 4'd9;

    localparam logic [2:0] CHECK_RETRIES  = 3'd3;

    typedef enum logic [5:0] {
        S_IDLE,
        S_ACTIVE,
        S_POWER,
        S_WRITE,
        S_WRITE_WAIT,
        S_ZQ,
        S_ZQ_WAIT,
        S_GATE,
        S_GATE_WAIT,
        S_GATE_END,
        S_SWEEP,
        S_SWEEP_WAIT,
        S_WINDOW_LAST,
        S_WINDOW_END,
        S_SLIP,
        S_SLIP_WAIT,
        S_VREF,
        S_VREF_WAIT,
        S_VREF_END,
        S_VREF_CENTRE,
        S_TRIM,
        S_TRIM_WAIT,
        S_TRIM_END,
        S_TRIM_MID,
        S_TRAIN_END,
        S_STARTUP,
        S_GATE_CHECK,
        S_GATE_CHECK_WAIT,
        S_CHECK,
        S_CHECK_WAIT,
        S_USER,
        S_USER_WAIT
    } state_t;

    typedef enum logic [1:0] {
        R_IDLE,
        R_COMMAND,
        R_WAIT,
        R_SETTLE
    } read_state_t;

    typedef enum logic [1:0] {
        W_IDLE,
        W_LOAD,
        W_COMMAND,
        W_DATA
    } write_state_t;

    // ========================================================================
    // Stored codes and trial codes
    // ========================================================================

    logic [4:0]       stored_pd;
    logic [4:0]       stored_odt;
    logic [7:0][5:0]  stored_vref;
    logic [7:0][4:0]  stored_trim_even;
    logic [7:0][4:0]  stored_trim_odd;
    logic [5:0]       stored_strobe;
    logic [3:0]       stored_gate;

    logic [7:0][5:0]  trial_vref;
    logic [7:0][4:0]  trial_trim_even;
    logic [7:0][4:0]  trial_trim_odd;
    logic [5:0]       trial_strobe;
    logic [3:0]       trial_gate;
    logic             trial_aligned;
    logic             trial_codes;

    state_t           state;
    logic [6:0]       code;
    logic             wake_run;
    logic             train_run;
    logic [15:0]      step_cycles;
    logic             read_pending;
    logic             read_pending_short;

    // Trial codes drive the lane only while a step runs. Every other state
    // shows the stored codes, so an aborted step leaves the previous codes.
    assign trial_codes = (state != S_IDLE) && (state != S_ACTIVE) &&
                         (state != S_USER) && (state != S_USER_WAIT) &&
                         (state != S_ZQ) && (state != S_ZQ_WAIT) &&
                         (state != S_STARTUP) && (state != S_POWER);

    // The Vref and trim sweeps drive one swept code to every pin, so the
    // trial registers are free meanwhile and hold the search's own state
    // (run starts during the Vref sweep, switching codes during the trim sweep).
    logic             vref_sweep;
    logic             trim_sweep;
    logic             trial_levels;
    logic [4:0]       trim_step;

    assign vref_sweep = (state == S_VREF) || (state == S_VREF_WAIT) ||
                        (state == S_VREF_END) || (state == S_VREF_CENTRE);
    assign trim_sweep = (state == S_TRIM) || (state == S_TRIM_WAIT) ||
                        (state == S_TRIM_END) || (state == S_TRIM_MID);
    assign trim_step  = code[4:0] - 5'd15;

    // Vref and trims take trial values from the gate search to the end of
    // training only. Wake and the periodic check read at the stored ones.
    assign trial_levels = (state >= S_GATE) && (state <= S_TRAIN_END);

    assign pd_code     = stored_pd;
    assign odt_code    = stored_odt;
    assign vref_code   = vref_sweep   ? {8{code[5:0]}} :
                         trial_levels ? trial_vref      : stored_vref;
    assign trim_even   = trim_sweep   ? {8{trim_step}}  :
                         trial_levels ? trial_trim_even : stored_trim_even;
    assign trim_odd    = trim_sweep   ? {8{trim_step}}  :
                         trial_levels ? trial_trim_odd  : stored_trim_odd;
    assign strobe_code = trial_codes ? trial_strobe    : stored_strobe;
    assign gate_code   = trial_codes ? trial_gate      : stored_gate;

    // Every aligned read is taken at the stored slips, so the slip needs no
    // trial copy. The sweep and gate search read unaligned, at slip 0.
    assign read_slip = (trial_codes && !trial_aligned) ? '0 : stored_slip;

    assign busy         = (state != S_IDLE) && (state != S_ACTIVE);
    assign user_reading = (state == S_USER_WAIT);
    assign active       = (state != S_IDLE);
    assign state_code   = 6'(state);

    // ========================================================================
    // Read engine
    // ========================================================================

    read_state_t      read_state;
    logic             ring_idle;
    logic             read_go;
    logic             read_done;
    logic [7:0]       read_count;
    logic             read_short;
    logic [7:0]       words_ok;
    logic [7:0]       column_ok [8];
    logic [7:0]       any_column;
    logic [7:0][2:0]  slip_column;
    logic [7:0]       aligned_ok;

    assign burst_words  = read_short ? SHORT_WORDS : LONG_WORDS;
    assign burst_bits   = read_short ? SHORT_BITS  : LONG_BITS;
    assign read_start   = (read_state == R_COMMAND);
    assign dram_read    = (read_state == R_COMMAND);
    assign dram_short   = read_short;
    assign read_done    = (read_state == R_SETTLE) && ring_idle;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            read_state <= R_IDLE;
            read_count <= '0;
        end else begin
            case (read_state)
                R_IDLE:    if (read_go) read_state <= R_COMMAND;
                R_COMMAND: begin
                    read_state <= R_WAIT;
                    read_count <= '0;
                end
                R_WAIT: begin
                    read_count <= read_count + 8'd1;
                    if ((&burst_done) || read_count == read_window) read_state <= R_SETTLE;
                end
                default:   if (ring_idle) read_state <= R_IDLE;
            endcase
        end
    end

    // A pin passes at slip k when all its words came and column k of its
    // checker saw no error. The slip is taken from a PRBS burst, which
    // passes at one slip at most, so the column needs no priority.
    always_comb begin
        for (int pin = 0; pin < 8; pin++) begin
            words_ok[pin]    = burst_done[pin];
            column_ok[pin]   = words_ok[pin] ? ~slip_error[pin] : 8'd0;
            any_column[pin]  = |column_ok[pin];
            aligned_ok[pin]  = column_ok[pin][0];
            slip_column[pin] = {|column_ok[pin][7:4],
                                |{column_ok[pin][7:6], column_ok[pin][3:2]},
                                |{column_ok[pin][7], column_ok[pin][5], column_ok[pin][3],
                                  column_ok[pin][1]}};
        end
    end

    // ========================================================================
    // Write engine
    // ========================================================================

    write_state_t     write_state;
    logic             write_go;
    logic [3:0]       write_count;

    assign pattern_load = (write_state == W_LOAD);
    assign dram_write   = (write_state == W_COMMAND);
    assign write_valid  = (write_state == W_DATA);
    assign pattern_next = (write_state == W_DATA);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            write_state <= W_IDLE;
            write_count <= '0;
        end else begin
            case (write_state)
                W_IDLE:    if (write_go) write_state <= W_LOAD;
                W_LOAD:    write_state <= W_COMMAND;
                W_COMMAND: begin
                    write_state <= W_DATA;
                    write_count <= '0;
                end
                default: begin
                    write_count <= write_count + 4'd1;
                    if (write_count == WRITE_CYCLES - 4'd1) write_state <= W_IDLE;
                end
            endcase
        end
    end

    // ========================================================================
    // Sweep bookkeeping
    // ========================================================================

    logic [1:0]       pattern_step;
    logic [7:0]       sweep_hit;
    logic [15:0]      pending;

    // gate search
    logic             gate_prev_pass;
    logic             gate_found;
    logic [3:0]       gate_run_start;
    logic [3:0]       gate_run_end;
    logic             gate_words_ok;

    // Vref and trim
    logic             vref_last;
    logic [7:0]       vref_prev;
    logic             trim_low_park;
    logic [15:0]      trim_switched;
    logic [15:0]      slicer_pass;

    // wake and periodic check
    logic [5:0]       guard;
    logic [5:0]       half_guard;
    logic [5:0]       check_centre;
    logic             check_high_side;
    logic             check_low_pass;
    logic [2:0]       check_tries;
    logic [5:0]       check_low_code;
    logic [5:0]       check_high_code;
    logic [6:0]       window_width;

    assign window_width = 7'(window_high) - 7'(window_low) + 7'd1;
    assign guard        = (window_width >= 7'd8) ? 6'(window_width >> 2) : 6'd2;
    assign half_guard   = (guard >> 1);

    // The checkers keep their slip columns over the three patterns of a
    // code, so a pin passes where one slip passes all three. Walking-1
    // repeats only every 8 bits and passes at one slip at most, so that is
    // its own slip.
    assign columns_keep  = (state == S_SWEEP_WAIT) && (pattern_step != WALK_ONE);
    assign gate_words_ok = &words_ok;

    always_comb begin
        for (int pin = 0; pin < 8; pin++) begin
            slicer_pass[pin]     = words_ok[pin] && !even_error[pin];
            slicer_pass[pin + 8] = words_ok[pin] && !odd_error[pin];
        end
    end

    // check codes either side of the centre, held inside the sweep
    assign check_low_code  = (check_centre > guard) ? check_centre - guard : 6'd0;
    assign check_high_code = (7'(check_centre) + 7'(guard) > 7'd63) ? 6'd63 : check_centre + guard;

    // ========================================================================
    // Window tracking, one strobe code after another
    // ========================================================================

    logic             sweep_step;
    logic             sweep_clear;
    logic             window_busy;
    logic             whole_found;
    logic             window_found;
    logic [5:0]       chosen_low;
    logic [5:0]       chosen_high;
    logic [5:0]       chosen_centre;

    sweep_window window (
        .clk, .rst_n,
        .clear(sweep_clear), .step(sweep_step), .code(sweep_code), .pass(sweep_pass),
        .busy(window_busy), .found(window_found), .whole(whole_found),
        .low(chosen_low), .high(chosen_high), .centre(chosen_centre),
        .edge_pin, .pin_low, .pin_high
    );

    // ========================================================================
    // Vref and trim arithmetic, one pin or slicer a cycle
    // ========================================================================

    // After each Vref or trim read the per-pin registers turn once round a
    // ring, and one shared unit works on the pin or slicer at its head. The
    // ring turns during the next read, and the read engine holds that read's
    // result until the ring is back in place.
    localparam logic [1:0] RING_RUN    = 2'd0;
    localparam logic [1:0] RING_CENTRE = 2'd1;
    localparam logic [1:0] RING_TRIM   = 2'd2;
    localparam logic [1:0] RING_MID    = 2'd3;

    logic [1:0]       ring_mode;
    logic [4:0]       ring_turns;
    logic [5:0]       ring_code;
    logic             ring_none;

    assign ring_idle = (ring_turns == 5'd0);

    // Vref run of the pin at the head. Its trial register holds its run's
    // start and its failing-code registers the widest run so far.
    logic             head_now;
    logic             head_prev;
    logic [5:0]       head_start;
    logic [5:0]       head_high;
    logic             head_ended;
    logic             head_wider;
    logic [5:0]       fail_below;
    logic [5:0]       fail_above;

    assign head_now   = pending[0];
    assign head_prev  = vref_prev[0];
    assign head_start = (head_now && !head_prev) ? ring_code : trial_vref[0];
    assign head_high  = head_now ? ring_code : ring_code - 6'd1;
    assign head_ended = (head_prev && !head_now) || (head_now && ring_code == 6'd63);
    assign head_wider = head_ended &&
                        ($signed({1'b0, head_high - head_start}) >
                         $signed(7'(vref_fail_high[0]) - 7'(vref_fail_low[0])));
    assign fail_below = (vref_fail_low[0] == 6'd0)   ? 6'd0  : vref_fail_low[0] - 6'd1;
    assign fail_above = (vref_fail_high[0] == 6'd63) ? 6'd63 : vref_fail_high[0] + 6'd1;

    // Trim of the slicer at the head. At the upper park its switching code is
    // the first that fails. At the lower park it is the first that passes,
    // and the trim is set midway between the two (16 where the slicer never
    // switched).
    logic             head_switch;
    logic [5:0]       switch_high;
    logic [5:0]       switch_low;
    logic [6:0]       middle_a;
    logic [6:0]       middle_b;
    logic [6:0]       middle_sum;
    logic [4:0]       trim_middle;
    logic [4:0]       head_trim;

    assign head_switch = !trim_switched[0] &&
                         ((ring_mode == RING_MID) || (pending[0] == trim_low_park));
    assign switch_high = trim_limited[0] ? 6'd16 : {trial_trim_even[0][4], trial_trim_even[0]};
    assign switch_low  = (ring_mode == RING_MID) ? 6'd16 : {ring_code[4], ring_code[4:0]};

    // one adder for both midpoints
    always_comb begin
        if (ring_mode[1]) begin
            middle_a = {switch_high[5], switch_high};
            middle_b = {switch_low[5], switch_low};
        end else begin
            middle_a = {1'b0, fail_below};
            middle_b = {1'b0, fail_above};
        end
    end

    assign middle_sum  = middle_a + middle_b;
    assign trim_middle = (middle_sum[6:1] == 6'sd16) ? 5'd15 : middle_sum[5:1];
    assign head_trim   = !head_switch                              ? trial_trim_even[0] :
                         (ring_mode == RING_TRIM && !trim_low_park) ? ring_code[4:0]     :
                                                                      trim_middle;

    // ========================================================================
    // Cycle counters
    // ========================================================================

    // One counter serves as the step time-out while a step runs and as the
    // periodic interval while the link is up, reads included. It restarts at
    // every step and at the end of every passed two-code check.
    logic             step_count;
    logic             interval_count;
    logic [15:0]      run_cycles;
    logic [15:0]      run_next;
    logic             run_full;

    assign step_count     = busy && (state != S_USER) && (state != S_USER_WAIT);
    assign interval_count = ((state == S_ACTIVE) || (state == S_USER) || (state == S_USER_WAIT)) &&
                            periodic_enable && !retrain_request;

    // training and wake never overlap, so their counters share one adder
    assign run_cycles = train_run ? train_cycles : wake_cycles;
    assign run_next   = run_cycles + 16'd1;
    assign run_full   = &run_cycles;

    // ========================================================================
    // Sequencer
    // ========================================================================

    task automatic fail(input logic [3:0] at, input logic [3:0] cause);
        error_step  <= at;
        error_cause <= cause;
        state       <= S_IDLE;
        rx_en       <= 1'b0;
        train_run   <= 1'b0;
        wake_run    <= 1'b0;
    endtask

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state              <= S_IDLE;
            wake_run           <= 1'b0;
            train_run          <= 1'b0;
            step_cycles        <= '0;
            read_pending       <= 1'b0;
            read_pending_short <= 1'b0;
            read_go            <= 1'b0;
            read_short         <= 1'b0;
            write_go           <= 1'b0;
            zq_start           <= 1'b0;
            rx_en              <= 1'b0;
            dram_address       <= '0;
            pattern            <= PRBS;
            error_step         <= '0;
            error_cause        <= '0;
            retrain_request    <= 1'b0;
            train_cycles       <= '0;
            wake_cycles        <= '0;
            check_moves        <= '0;

            stored_pd          <= 5'd16;
            stored_odt         <= 5'd16;
            stored_vref        <= {8{6'd32}};
            stored_trim_even   <= '0;
            stored_trim_odd    <= '0;
            stored_strobe      <= 6'd32;
            stored_gate        <= '0;
            stored_slip        <= '0;
            truncated          <= 1'b0;
            window_low         <= 6'd32;
            window_high        <= 6'd32;
            vref_fail_low      <= '0;
            vref_fail_high     <= '0;

            trial_vref         <= {8{6'd32}};
            trial_trim_even    <= '0;
            trial_trim_odd     <= '0;
            trial_strobe       <= 6'd32;
            trial_gate         <= '0;
            trial_aligned      <= 1'b0;

            code               <= '0;
            pattern_step       <= '0;
            sweep_hit          <= '0;
            sweep_step         <= 1'b0;
            sweep_clear        <= 1'b0;
            sweep_valid        <= 1'b0;
            sweep_code         <= '0;
            sweep_pass         <= '0;
            pending            <= '0;
            ring_mode          <= RING_RUN;
            ring_turns         <= '0;
            ring_code          <= '0;
            ring_none          <= 1'b0;
            gate_prev_pass     <= 1'b0;
            gate_found         <= 1'b0;
            gate_run_start     <= '0;
            gate_run_end       <= '0;
            vref_last          <= 1'b0;
            vref_prev          <= '0;
            trim_low_park      <= 1'b0;
            trim_switched      <= '0;
            trim_limited       <= '0;
            check_centre       <= '0;
            check_high_side    <= 1'b0;
            check_low_pass     <= 1'b0;
            check_tries        <= '0;
        end else begin
            read_go     <= 1'b0;
            write_go    <= 1'b0;
            zq_start    <= 1'b0;
            sweep_step  <= 1'b0;
            sweep_clear <= 1'b0;

            if (user_read) begin
                read_pending       <= 1'b1;
                read_pending_short <= user_short;
            end

            if (train_run && !run_full) train_cycles <= run_next;
            if (wake_run  && !run_full) wake_cycles  <= run_next;

            if (step_count || interval_count) step_cycles <= step_cycles + 16'd1;

            // ---- ring of per-pin Vref or per-slicer trim registers ----
            if (!ring_idle) begin
                ring_turns <= ring_turns - 5'd1;
                if (!ring_mode[1]) begin
                    for (int pin = 0; pin < 7; pin++) begin
                        trial_vref[pin]     <= trial_vref[pin + 1];
                        vref_fail_low[pin]  <= vref_fail_low[pin + 1];
                        vref_fail_high[pin] <= vref_fail_high[pin + 1];
                        vref_prev[pin]      <= vref_prev[pin + 1];
                        pending[pin]        <= pending[pin + 1];
                    end
                    pending[7] <= pending[0];
                    if (ring_mode == RING_RUN) begin
                        trial_vref[7]     <= head_start;
                        vref_fail_low[7]  <= head_wider ? head_start : vref_fail_low[0];
                        vref_fail_high[7] <= head_wider ? head_high  : vref_fail_high[0];
                        vref_prev[7]      <= head_now;
                    end else begin
                        // The upper failing code is the first trim park, and
                        // only the last Vref sweep keeps the midway.
                        trial_vref[7]     <= vref_last ? middle_sum[6:1] : fail_above;
                        vref_fail_low[7]  <= fail_below;
                        vref_fail_high[7] <= fail_above;
                        vref_prev[7]      <= head_prev;
                        if (vref_fail_low[0] > vref_fail_high[0]) ring_none <= 1'b1;
                    end
                end else begin
                    for (int pin = 0; pin < 7; pin++) begin
                        trial_trim_even[pin] <= trial_trim_even[pin + 1];
                        trial_trim_odd[pin]  <= trial_trim_odd[pin + 1];
                    end
                    trial_trim_even[7] <= trial_trim_odd[0];
                    trial_trim_odd[7]  <= head_trim;
                    pending            <= {pending[0], pending[15:1]};
                    trim_switched      <= {trim_switched[0] || head_switch, trim_switched[15:1]};
                    trim_limited       <= {trim_limited[0] || (head_switch && ring_mode == RING_MID),
                                           trim_limited[15:1]};
                end
            end

            if (step_count && step_cycles == timeout_cycles && state != S_ZQ_WAIT) begin
                case (state)
                    S_POWER, S_WRITE, S_WRITE_WAIT:               fail(AT_WRITE, CAUSE_TIMEOUT);
                    S_GATE, S_GATE_WAIT, S_GATE_END:              fail(AT_GATE, CAUSE_TIMEOUT);
                    S_VREF, S_VREF_WAIT, S_VREF_END, S_VREF_CENTRE: fail(AT_VREF, CAUSE_TIMEOUT);
                    S_TRIM, S_TRIM_WAIT, S_TRIM_END, S_TRIM_MID:  fail(AT_TRIM, CAUSE_TIMEOUT);
                    S_STARTUP, S_GATE_CHECK, S_GATE_CHECK_WAIT:   fail(AT_WAKE, CAUSE_TIMEOUT);
                    S_CHECK, S_CHECK_WAIT:
                        fail(wake_run ? AT_WAKE : AT_PERIODIC, CAUSE_TIMEOUT);
                    default:                                      fail(AT_STROBE, CAUSE_TIMEOUT);
                endcase
            end else begin
                case (state)

                    // ---- resting states ----
                    S_IDLE, S_ACTIVE: begin
                        if (store_write) begin
                            case (store_field)
                                5'd0: begin
                                    stored_pd  <= store_data[4:0];
                                    stored_odt <= store_data[12:8];
                                end
                                5'd1: begin
                                    stored_strobe <= store_data[5:0];
                                    stored_gate   <= store_data[11:8];
                                    window_low    <= store_data[21:16];
                                    window_high   <= store_data[29:24];
                                    truncated     <= store_data[31];
                                end
                                5'd2: begin
                                    for (int pin = 0; pin < 8; pin++) begin
                                        stored_slip[pin] <= store_data[3*pin +: 3];
                                    end
                                end
                                default: begin
                                    if (store_field[3]) begin
                                        stored_vref[store_field[2:0]]      <= store_data[5:0];
                                        stored_trim_even[store_field[2:0]] <= store_data[12:8];
                                        stored_trim_odd[store_field[2:0]]  <= store_data[20:16];
                                    end
                                end
                            endcase
                        end
                        if (command_train) begin
                            if (rx_en) state <= S_WRITE;
                            else       state <= S_POWER;
                            train_run       <= 1'b1;
                            train_cycles    <= '0;
                            step_cycles     <= '0;
                            sweep_valid     <= 1'b0;
                            error_step      <= '0;
                            error_cause     <= '0;
                            rx_en           <= 1'b1;
                            code            <= '0;
                            trial_strobe    <= stored_strobe;
                            trial_gate      <= stored_gate;
                        end else if (command_wake && state == S_IDLE) begin
                            state          <= S_STARTUP;
                            wake_run       <= 1'b1;
                            wake_cycles    <= '0;
                            step_cycles    <= '0;
                            error_step     <= '0;
                            error_cause    <= '0;
                            check_moves    <= '0;
                            rx_en          <= 1'b1;
                        end else if (command_idle) begin
                            state          <= S_IDLE;
                            rx_en          <= 1'b0;
                            read_pending   <= 1'b0;
                        end else if (state == S_ACTIVE && periodic_enable && !retrain_request &&
                                     step_cycles >= periodic_interval) begin
                            step_cycles     <= '0;
                            state           <= S_CHECK;
                            check_centre    <= stored_strobe;
                            check_tries     <= '0;
                            check_moves     <= '0;
                            trial_gate      <= stored_gate;
                            trial_aligned   <= 1'b1;
                            pattern         <= PRBS;
                            dram_address    <= PRBS;
                        end else if (state == S_ACTIVE && read_pending) begin
                            state          <= S_USER;
                        end
                    end

                    // ---- user read at the stored codes ----
                    S_USER: begin
                        read_pending <= 1'b0;
                        read_short   <= read_pending_short;
                        pattern      <= PRBS;
                        dram_address <= PRBS;
                        read_go      <= 1'b1;
                        state        <= S_USER_WAIT;
                    end

                    S_USER_WAIT: if (read_done) begin
                        read_short <= 1'b0;
                        state      <= S_ACTIVE;
                    end

                    // ---- receivers up, then training patterns into the DRAM ----
                    S_POWER: begin
                        if (step_cycles == 16'(startup_cycles)) begin
                            state       <= S_WRITE;
                            step_cycles <= '0;
                        end
                    end

                    S_WRITE: begin
                        if (!step_enable[STEP_WRITE]) begin
                            state       <= S_ZQ;
                            step_cycles <= '0;
                        end else begin
                            pattern      <= code[1:0];
                            dram_address <= code[1:0];
                            write_go     <= 1'b1;
                            state        <= S_WRITE_WAIT;
                        end
                    end

                    S_WRITE_WAIT: if (write_state == W_IDLE && !write_go) begin
                        if (code[1:0] == 2'd3) begin
                            code        <= '0;
                            state       <= S_ZQ;
                            step_cycles <= '0;
                        end else begin
                            code  <= code + 7'd1;
                            state <= S_WRITE;
                        end
                    end

                    // ---- ZQ, with its own time-out ----
                    S_ZQ: begin
                        if (!step_enable[STEP_ZQ]) begin
                            state       <= S_GATE;
                            step_cycles <= '0;
                        end else begin
                            zq_start <= 1'b1;
                            state    <= S_ZQ_WAIT;
                        end
                    end

                    S_ZQ_WAIT: if (zq_done && !zq_start && !zq_busy) begin
                        if (zq_error != 3'd0) begin
                            fail(AT_ZQ, (zq_error == 3'd1 || zq_error == 3'd3) ? CAUSE_TIMEOUT
                                                                                : CAUSE_RANGE);
                        end else begin
                            stored_pd   <= zq_pd_code;
                            stored_odt  <= zq_pu_code;
                            state       <= S_GATE;
                            step_cycles <= '0;
                        end
                    end

                    // ---- gate latency ----
                    S_GATE: begin
                        trial_vref      <= {8{6'd32}};
                        trial_trim_even <= '0;
                        trial_trim_odd  <= '0;
                        if (!step_enable[STEP_GATE]) begin
                            state        <= S_SWEEP;
                            code         <= '0;
                            pattern_step <= '0;
                            trial_gate   <= stored_gate;
                            step_cycles  <= '0;
                        end else begin
                            trial_strobe   <= gate_strobe;
                            trial_gate     <= code[3:0];
                            trial_aligned  <= 1'b0;
                            pattern        <= PRBS;
                            dram_address   <= PRBS;
                            read_go        <= 1'b1;
                            state          <= S_GATE_WAIT;
                            if (code == 7'd0) begin
                                gate_prev_pass <= 1'b0;
                                gate_found     <= 1'b0;
                            end
                        end
                    end

                    // The enable lasts the burst's 19 words from the opening, so
                    // every pin gets all 19 only where the gate opens late enough
                    // in the static preamble to close in the postamble. Earlier,
                    // the gate closes before the last edge; later, it misses
                    // preamble edges. The word count does not depend on the data
                    // eye, so pin skew cannot move it. The search ends with the
                    // first run of such codes.
                    S_GATE_WAIT: if (read_done) begin
                        gate_prev_pass <= gate_words_ok;
                        if (gate_words_ok) begin
                            gate_found   <= 1'b1;
                            gate_run_end <= code[3:0];
                            if (!gate_prev_pass) gate_run_start <= code[3:0];
                        end
                        if ((gate_prev_pass && !gate_words_ok) || code == 7'd15) begin
                            state <= S_GATE_END;
                        end else begin
                            code  <= code + 7'd1;
                            state <= S_GATE;
                        end
                    end

                    S_GATE_END: begin
                        code <= '0;
                        if (gate_found) begin
                            trial_gate   <= 4'((5'(gate_run_start) + 5'(gate_run_end)) >> 1);
                            state        <= S_SWEEP;
                            pattern_step <= '0;
                            step_cycles  <= '0;
                        end else begin
                            fail(AT_GATE, CAUSE_NONE);
                        end
                    end

                    // ---- strobe sweep, three patterns a code ----
                    S_SWEEP: begin
                        if (!step_enable[STEP_STROBE]) begin
                            trial_strobe  <= stored_strobe;
                            state         <= S_VREF;
                            vref_last     <= 1'b0;
                            code          <= '0;
                            step_cycles   <= '0;
                        end else begin
                            if (code == 7'd0 && pattern_step == WALK_ONE) sweep_clear <= 1'b1;
                            trial_strobe  <= code[5:0];
                            trial_aligned <= 1'b0;
                            pattern       <= pattern_step;
                            dram_address  <= pattern_step;
                            read_go       <= 1'b1;
                            state         <= S_SWEEP_WAIT;
                        end
                    end

                    S_SWEEP_WAIT: if (read_done) begin
                        if (pattern_step == ALTERNATE) begin
                            for (int pin = 0; pin < 8; pin++) begin
                                sweep_pass[pin] <= sweep_hit[pin] && any_column[pin];
                            end
                            sweep_code   <= code[5:0];
                            sweep_valid  <= 1'b1;
                            sweep_step   <= 1'b1;
                            pattern_step <= WALK_ONE;
                            if (code == 7'd63) begin
                                state <= S_WINDOW_LAST;
                                code  <= '0;
                            end else begin
                                code  <= code + 7'd1;
                                state <= S_SWEEP;
                            end
                        end else begin
                            for (int pin = 0; pin < 8; pin++) begin
                                sweep_hit[pin] <= words_ok[pin] &&
                                                  (sweep_hit[pin] || pattern_step == WALK_ONE);
                            end
                            pattern_step <= pattern_step + 2'd1;
                            state        <= S_SWEEP;
                        end
                    end

                    // The tracker takes code 63 in this cycle, and its pin ring
                    // then writes the pins' edges.
                    S_WINDOW_LAST: state <= S_WINDOW_END;

                    S_WINDOW_END: if (!window_busy) begin
                        if (window_found) state <= S_SLIP;
                        else              fail(AT_STROBE, CAUSE_NONE);
                    end

                    // the slip of each pin at the centre, from one PRBS read
                    S_SLIP: begin
                        trial_strobe  <= chosen_centre;
                        trial_aligned <= 1'b0;
                        pattern       <= PRBS;
                        dram_address  <= PRBS;
                        read_go       <= 1'b1;
                        state         <= S_SLIP_WAIT;
                    end

                    S_SLIP_WAIT: if (read_done) begin
                        if (&any_column) begin
                            stored_strobe  <= chosen_centre;
                            stored_gate    <= trial_gate;
                            stored_slip    <= slip_column;
                            window_low     <= chosen_low;
                            window_high    <= chosen_high;
                            truncated      <= !whole_found;
                            state          <= S_VREF;
                            vref_last      <= 1'b0;
                            code           <= '0;
                            step_cycles    <= '0;
                        end else begin
                            fail(AT_STROBE, CAUSE_NONE);
                        end
                    end

                    // ---- Vref sweep at the centre, then again after trim ----
                    S_VREF: begin
                        if (!step_enable[STEP_VREF]) begin
                            state <= S_TRAIN_END;
                        end else begin
                            if (code == 7'd0) begin
                                vref_prev      <= '0;
                                vref_fail_low  <= {8{6'd63}};
                                vref_fail_high <= '0;
                            end
                            trial_strobe  <= stored_strobe;
                            trial_aligned <= 1'b1;
                            pattern       <= PRBS;
                            dram_address  <= PRBS;
                            read_go       <= 1'b1;
                            state         <= S_VREF_WAIT;
                        end
                    end

                    S_VREF_WAIT: if (read_done) begin
                        pending[7:0] <= aligned_ok;
                        ring_code    <= code[5:0];
                        ring_mode    <= RING_RUN;
                        ring_turns   <= 5'd8;
                        if (code == 7'd63) begin
                            state <= S_VREF_END;
                        end else begin
                            code  <= code + 7'd1;
                            state <= S_VREF;
                        end
                    end

                    // failing codes either side of each pin's widest run, the
                    // first on a tie, and Vref midway
                    S_VREF_END: if (ring_idle) begin
                        ring_mode  <= RING_CENTRE;
                        ring_turns <= 5'd8;
                        ring_none  <= 1'b0;
                        state      <= S_VREF_CENTRE;
                    end

                    S_VREF_CENTRE: if (ring_idle) begin
                        code <= '0;
                        if (ring_none) begin
                            fail(AT_VREF, CAUSE_NONE);
                        end else if (vref_last) begin
                            state <= S_TRAIN_END;
                        end else begin
                            state         <= S_TRIM;
                            trim_low_park <= 1'b0;
                            step_cycles   <= '0;
                        end
                    end

                    // ---- slicer trims at each failing Vref code ----
                    S_TRIM: begin
                        if (code == 7'd0) trim_switched <= '0;
                        pattern      <= PRBS;
                        dram_address <= PRBS;
                        read_go      <= 1'b1;
                        state        <= S_TRIM_WAIT;
                    end

                    // A higher signed trim raises the slicer's threshold, so a
                    // slicer switches to failing at the upper park and to passing
                    // at the lower one.
                    S_TRIM_WAIT: if (read_done) begin
                        pending    <= slicer_pass;
                        ring_code  <= 6'(trim_step);
                        ring_mode  <= RING_TRIM;
                        ring_turns <= 5'd16;
                        if (code == 7'd30) begin
                            state <= S_TRIM_END;
                        end else begin
                            code  <= code + 7'd1;
                            state <= S_TRIM;
                        end
                    end

                    // A slicer that does not switch inside the span takes 16,
                    // just past it, and is flagged.
                    S_TRIM_END: if (ring_idle) begin
                        code <= '0;
                        if (!trim_low_park) begin
                            trim_limited  <= ~trim_switched;
                            trim_low_park <= 1'b1;
                            trial_vref    <= vref_fail_low;
                            state         <= S_TRIM;
                        end else begin
                            ring_mode  <= RING_MID;
                            ring_turns <= 5'd16;
                            state      <= S_TRIM_MID;
                        end
                    end

                    // The ring sets the flag after the midway has read it as the
                    // upper park's own flag.
                    S_TRIM_MID: if (ring_idle) begin
                        vref_last   <= 1'b1;
                        state       <= S_VREF;
                        step_cycles <= '0;
                    end

                    S_TRAIN_END: begin
                        if (step_enable[STEP_VREF]) begin
                            stored_vref      <= trial_vref;
                            stored_trim_even <= trial_trim_even;
                            stored_trim_odd  <= trial_trim_odd;
                        end
                        train_run       <= 1'b0;
                        retrain_request <= 1'b0;
                        step_cycles     <= '0;
                        state           <= S_ACTIVE;
                    end

                    // ---- wake: start-up, gate latency, two-code check ----
                    S_STARTUP: begin
                        if (step_cycles == 16'(startup_cycles)) begin
                            state           <= S_GATE_CHECK;
                            step_cycles     <= '0;
                            trial_strobe    <= stored_strobe;
                            trial_gate      <= stored_gate;
                            trial_aligned   <= 1'b1;
                            check_centre    <= stored_strobe;
                        end
                    end

                    S_GATE_CHECK: begin
                        pattern      <= PRBS;
                        dram_address <= PRBS;
                        read_go      <= 1'b1;
                        state        <= S_GATE_CHECK_WAIT;
                    end

                    S_GATE_CHECK_WAIT: if (read_done) begin
                        if (&words_ok) begin
                            state           <= S_CHECK;
                            step_cycles     <= '0;
                            check_tries     <= '0;
                        end else begin
                            retrain_request <= 1'b1;
                            wake_run        <= 1'b0;
                            error_step      <= AT_WAKE;
                            error_cause     <= CAUSE_GATE;
                            state           <= S_ACTIVE;
                        end
                    end

                    S_CHECK: begin
                        trial_strobe    <= check_low_code;
                        check_high_side <= 1'b0;
                        read_go         <= 1'b1;
                        state           <= S_CHECK_WAIT;
                    end

                    // a check passes only at each pin's stored slip
                    S_CHECK_WAIT: if (read_done) begin
                        if (!check_high_side) begin
                            check_low_pass  <= &aligned_ok;
                            check_high_side <= 1'b1;
                            trial_strobe    <= check_high_code;
                            read_go         <= 1'b1;
                        end else begin
                            check_high_side <= 1'b0;
                            if (check_low_pass && (&aligned_ok)) begin
                                stored_strobe <= check_centre;
                                step_cycles   <= '0;
                                wake_run      <= 1'b0;
                                state         <= S_ACTIVE;
                            end else if ((!check_low_pass && !(&aligned_ok)) ||
                                         check_tries == CHECK_RETRIES) begin
                                retrain_request <= 1'b1;
                                wake_run        <= 1'b0;
                                error_step      <= wake_run ? AT_WAKE : AT_PERIODIC;
                                error_cause     <= CAUSE_CHECK;
                                state           <= S_ACTIVE;
                            end else begin
                                check_tries <= check_tries + 3'd1;
                                check_moves <= check_moves + 3'd1;
                                if (!check_low_pass) begin
                                    check_centre <= (7'(check_centre) + 7'(half_guard) > 7'd63)
                                                    ? 6'd63 : check_centre + half_guard;
                                end else begin
                                    check_centre <= (check_centre > half_guard)
                                                    ? check_centre - half_guard : 6'd0;
                                end
                                state <= S_CHECK;
                            end
                        end
                    end

                    default: state <= S_IDLE;
                endcase
            end
        end
    end

endmodule
