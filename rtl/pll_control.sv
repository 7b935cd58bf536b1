//------------------------------------------------------------------------------
// pll_control.sv  sequencer, band search, lock detection and registers
//------------------------------------------------------------------------------
// The reference clock is called reference_clock because ref is a SystemVerilog
// keyword. Every output to the analog blocks comes straight from a flip-flop.
// Only the standby synchroniser and the clock gate run on the reference clock
// itself; everything else runs on the gated clock, which stops in standby and
// in the fail state.
module pll_control #(
    parameter int SETTLE_CYCLES          = 1024,     // ladder filter, 8 slow-corner time constants
    parameter int WAKE_CYCLES            = 20,       // bias, regulator and precharge
    parameter int DWELL_CYCLES           = 64,
    parameter int AGREE_STROBES          = 8,
    parameter int DECISION_STROBES       = 32,
    parameter int DAC_SETTLE             = 2,
    parameter int LOCK_CYCLES            = 16,
    parameter int UNLOCK_CYCLES          = 4,
    parameter int ACQUIRE_CYCLES         = 128,
    parameter int ACQUIRE_TRIES          = 3,
    parameter int SEARCH_TRIES           = 3,        // searches without a lock before cal_fail
    parameter int WATCHDOG_CYCLES        = 16,       // quiet feedback cycles out of lock
    parameter int WATCHDOG_LOCKED_CYCLES = 4         // quiet feedback cycles in lock
) (
    input  logic       reference_clock,
    input  logic       reset_n,
    input  logic       standby,

    // analog status
    input  logic       in_window,
    input  logic       above_high,
    input  logic       above_dac,
    input  logic       feedback,            // divided clock, runs while reset_b is high

    // register port
    input  logic [2:0] address,
    input  logic [7:0] write_data,
    input  logic       write_enable,
    output logic [7:0] read_data,

    // codes and controls of the analog blocks
    output logic [4:0] ratio,
    output logic [2:0] band,
    output logic [1:0] r_select,
    output logic [3:0] dac,
    output logic       enable,
    output logic       precharge,
    output logic       strobe,
    output logic       reset_b,
    output logic       locked
);

    //--------------------------------------------------------------------------
    // Constants
    //--------------------------------------------------------------------------
    localparam logic [2:0] BAND_MID      = 3'd4;
    localparam logic [2:0] BAND_TOP      = 3'd7;
    localparam logic [3:0] TAP_LOW       = 4'd5;   // window bottom, 0.57 VDD
    localparam logic [3:0] TAP_PRECHARGE = 4'd7;   // middle of taps 5 to 9
    localparam logic [3:0] TAP_ACCEPT    = 4'd9;   // acceptance limit, 0.65 VDD
    localparam logic [4:0] RATIO_MIN     = 5'd10;
    localparam logic [4:0] RATIO_MAX     = 5'd18;
    localparam logic [4:0] RATIO_RESET   = 5'd18;

    localparam logic [2:0] ADDRESS_CONTROL = 3'd0;
    localparam logic [2:0] ADDRESS_RATIO   = 3'd1;
    localparam logic [2:0] ADDRESS_BAND    = 3'd2;
    localparam logic [2:0] ADDRESS_DAC     = 3'd3;
    localparam logic [2:0] ADDRESS_STATUS  = 3'd4;
    localparam logic [2:0] ADDRESS_CAPTURE = 3'd5;

    typedef enum logic [3:0] {
        STANDBY       = 4'd0,
        SETTLE        = 4'd1,
        WAKE          = 4'd2,
        DWELL         = 4'd3,
        WINDOW_CHECK  = 4'd4,
        ACCEPT_CHECK  = 4'd5,
        ACQUIRE       = 4'd6,
        ACQUIRE_CHECK = 4'd7,
        CAPTURE       = 4'd8,
        LOCKED        = 4'd9,
        RECOVER       = 4'd10,
        FAIL          = 4'd11
    } state_t;

    // strobe classes
    localparam logic [1:0] INSIDE = 2'd0;
    localparam logic [1:0] ABOVE  = 2'd1;   // VCTRL high: faster band
    localparam logic [1:0] BELOW  = 2'd2;   // VCTRL low: slower band

    // search directions
    localparam logic [1:0] NONE   = 2'd0;
    localparam logic [1:0] FASTER = 2'd1;
    localparam logic [1:0] SLOWER = 2'd2;

    //--------------------------------------------------------------------------
    // Clock gate and synchronisers
    //--------------------------------------------------------------------------
    logic gated_clock, clock_enable;

    sky130_fd_sc_hd__dlclkp_1 clock_gate (.CLK(reference_clock), .GATE(clock_enable), .GCLK(gated_clock));

    // Always on: standby must be seen with the gated clock stopped. Its reset
    // is reset_n itself, so the pin is known when the logic leaves reset.
    logic [1:0] standby_sync;
    logic       standby_synced;

    always_ff @(posedge reference_clock or negedge reset_n)
        if (!reset_n) standby_sync <= 2'b00;
        else          standby_sync <= {standby_sync[0], standby};

    assign standby_synced = standby_sync[1];

    // The reset synchroniser keeps the gate open until it is released.
    logic [1:0] reset_sync;
    logic       resetting_n;

    always_ff @(posedge gated_clock or negedge reset_n)
        if (!reset_n) reset_sync <= 2'b00;
        else          reset_sync <= {reset_sync[0], 1'b1};

    assign resetting_n = reset_sync[1];

    logic [1:0] high_sync, dac_sync, stopped_sync;
    logic       high_synced, dac_synced, stopped_synced, in_window_sample;
    logic       reference_stopped, locked_q;

    // in_window is launched by the pfd on the falling reference edge, so one
    // register samples it once a cycle without a second stage.
    always_ff @(posedge gated_clock or negedge resetting_n)
        if (!resetting_n) begin
            high_sync        <= 2'b00;
            dac_sync         <= 2'b00;
            stopped_sync     <= 2'b00;
            in_window_sample <= 1'b0;
        end else begin
            high_sync        <= {high_sync[0], above_high};
            dac_sync         <= {dac_sync[0], above_dac};
            stopped_sync     <= {stopped_sync[0], reference_stopped};
            in_window_sample <= in_window;
        end

    assign high_synced    = high_sync[1];
    assign dac_synced     = dac_sync[1];
    assign stopped_synced = stopped_sync[1];

    //--------------------------------------------------------------------------
    // Reference watchdog, in the feedback domain
    //--------------------------------------------------------------------------
    // Two signals cross on the falling reference edge, half a period from the
    // rising feedback edge at lock, each through two feedback registers. A
    // free toggle changes every cycle and is the quick sign in lock, where
    // feedback runs at the reference rate. Out of lock feedback can be slower
    // and alias the toggle, so a handshake is the sign there: request follows
    // the inverse of the synchronised acknowledge and waits for it, so no
    // change is lost. The watchdog is held reset from one reference cycle
    // after reset_b falls until one cycle after it rises, so
    // reference_stopped outlives the locked register that it masks.
    logic       reference_toggle, request, acknowledge, watchdog_run;
    logic [1:0] acknowledge_sync, request_sync, toggle_sync, locked_sync;
    logic       toggle_seen, quiet;
    logic [3:0] quiet_count;
    logic [4:0] quiet_limit;

    always_ff @(negedge gated_clock or negedge resetting_n)
        if (!resetting_n) begin
            reference_toggle <= 1'b0;
            acknowledge_sync <= 2'b00;
            request          <= 1'b0;
        end else begin
            reference_toggle <= !reference_toggle;
            acknowledge_sync <= {acknowledge_sync[0], acknowledge};
            request          <= !acknowledge_sync[1];
        end

    assign quiet       = request_sync[1] == acknowledge && toggle_sync[1] == toggle_seen;
    assign quiet_limit = locked_sync[1] ? WATCHDOG_LOCKED_CYCLES[4:0] : WATCHDOG_CYCLES[4:0];

    always_ff @(posedge feedback or negedge watchdog_run)
        if (!watchdog_run) begin
            request_sync      <= 2'b00;
            toggle_sync       <= 2'b00;
            locked_sync       <= 2'b00;
            acknowledge       <= 1'b0;
            toggle_seen       <= 1'b0;
            quiet_count       <= 4'd0;
            reference_stopped <= 1'b0;
        end else begin
            request_sync <= {request_sync[0], request};
            toggle_sync  <= {toggle_sync[0], reference_toggle};
            locked_sync  <= {locked_sync[0], locked_q};
            acknowledge  <= request_sync[1];
            toggle_seen  <= toggle_sync[1];
            if (!quiet)
                quiet_count <= 4'd0;
            else if ({1'b0, quiet_count} >= quiet_limit - 5'd1)
                reference_stopped <= 1'b1;
            else
                quiet_count <= quiet_count + 4'd1;
        end

    //--------------------------------------------------------------------------
    // Registers
    //--------------------------------------------------------------------------
    state_t     state_q, state_d;
    logic       run_q;                           // control enable
    logic       band_override_q, dac_override_q;
    logic [2:0] manual_band_q;
    logic [3:0] manual_dac_q;
    logic [4:0] ratio_q;
    logic       lost_lock_q, cal_fail_q, bad_write_q;
    logic       valid_q, search_request_q;
    logic [2:0] capture_band_q;
    logic [3:0] capture_code_q;

    logic       write_control, write_ratio, write_band, write_dac, write_status;
    logic       write_refused, calibrate, ratio_accepted, ratio_changed;

    assign write_control  = write_enable && address == ADDRESS_CONTROL;
    assign write_ratio    = write_enable && address == ADDRESS_RATIO;
    assign write_band     = write_enable && address == ADDRESS_BAND;
    assign write_dac      = write_enable && address == ADDRESS_DAC;
    assign write_status   = write_enable && address == ADDRESS_STATUS;
    assign calibrate      = write_control && write_data[1];
    assign ratio_accepted = write_ratio && write_data[4:0] >= RATIO_MIN
                            && write_data[4:0] <= RATIO_MAX && write_data[7:5] == 3'b000;
    assign ratio_changed  = ratio_accepted && write_data[4:0] != ratio_q;
    assign write_refused  = write_enable && ((write_ratio && !ratio_accepted)
                            || address == ADDRESS_CAPTURE || address > ADDRESS_CAPTURE);

    // locked and lost_lock read the watchdog directly, for a stopped reference
    always_comb begin
        case (address)
            ADDRESS_CONTROL: read_data = {4'b0000, dac_override_q, band_override_q, 1'b0, run_q};
            ADDRESS_RATIO:   read_data = {3'b000, ratio_q};
            ADDRESS_BAND:    read_data = {5'b00000, band};
            ADDRESS_DAC:     read_data = {4'b0000, dac};
            ADDRESS_STATUS:  read_data = {state_q, bad_write_q, cal_fail_q, lost_lock_q || reference_stopped,
                                          locked};
            ADDRESS_CAPTURE: read_data = {valid_q, capture_band_q, capture_code_q};
            default:         read_data = 8'h00;
        endcase
    end

    //--------------------------------------------------------------------------
    // Sequencer datapath
    //--------------------------------------------------------------------------
    logic [10:0] timer_q, timer_d;
    logic [4:0]  lock_count_q, lock_count_d;
    logic [2:0]  unlock_count_q, unlock_count_d;
    logic [5:0]  results_q, results_d;
    logic [3:0]  agree_q, agree_d;
    logic [1:0]  last_class_q, last_class_d;
    logic [1:0]  direction_q, direction_d;
    logic [1:0]  tries_q, tries_d;
    logic [1:0]  searches_q, searches_d;
    logic [1:0]  bit_q, bit_d;
    logic        waiting_q, waiting_d;
    logic [2:0]  band_q, band_d;
    logic [3:0]  dac_q, dac_d;
    logic [3:0]  code_q, code_d;
    logic        strobe_q, strobe_d, strobe_late_q, result_q;
    logic        settled_q, settled_d, kept_q, kept_d;
    logic        fail_d, lost_d, valid_d, captured_d, locked_d;

    logic        off_request, restart_search, checking, strobing, running;
    logic        lock_state, judged_out, leave, go_standby, flush;
    logic [1:0]  result_class;
    logic        lock_seen, lock_lost;
    logic [3:0]  agree_next;

    assign off_request    = standby_synced || !run_q;
    assign restart_search = calibrate || ratio_changed;

    // a result is the comparator latch two cycles after its strobe
    always_comb begin
        if (state_q == ACCEPT_CHECK)
            result_class = (high_synced || dac_synced) ? ABOVE : INSIDE;
        else if (high_synced)
            result_class = ABOVE;
        else if (!dac_synced)
            result_class = BELOW;
        else
            result_class = INSIDE;
    end

    assign agree_next = (results_q == 6'd0 || result_class != last_class_q) ? 4'd1 : agree_q + 4'd1;
    assign lock_seen  = in_window_sample && lock_count_q == LOCK_CYCLES[4:0] - 5'd1;
    assign lock_lost  = !in_window_sample && unlock_count_q == UNLOCK_CYCLES[2:0] - 3'd1;
    assign checking   = state_q == WINDOW_CHECK || state_q == ACCEPT_CHECK
                        || state_q == ACQUIRE_CHECK || state_q == RECOVER;
    assign running    = state_q >= DWELL && state_q <= RECOVER;
    assign lock_state = state_q == CAPTURE || state_q == LOCKED;

    // A band reloaded at wake is judged by its capture (code from tap 5 to
    // tap 8, so VCTRL at or below tap 9).
    assign judged_out = state_q == LOCKED && kept_q && valid_q && !band_override_q
                        && (capture_code_q < TAP_LOW || capture_code_q >= TAP_ACCEPT);

    // Lock is left for a reason of the logic's own: locked falls one cycle
    // ahead, so the clk_out gate closes while band and enable still hold.
    assign leave = off_request || restart_search || search_request_q || stopped_synced || judged_out;

    logic        begin_search, begin_acquire, begin_capture, begin_recover, begin_wake, begin_step;
    logic        give_up, decided, search_started;
    logic [1:0]  step_direction;

    always_comb begin
        state_d        = state_q;
        timer_d        = (timer_q != 11'd0) ? timer_q - 11'd1 : 11'd0;
        lock_count_d   = in_window_sample ? lock_count_q + 5'd1 : 5'd0;
        unlock_count_d = in_window_sample ? 3'd0 : unlock_count_q + 3'd1;
        results_d      = results_q;
        agree_d        = agree_q;
        last_class_d   = last_class_q;
        direction_d    = direction_q;
        tries_d        = tries_q;
        searches_d     = searches_q;
        bit_d          = bit_q;
        waiting_d      = waiting_q;
        band_d         = band_q;
        dac_d          = dac_q;
        code_d         = code_q;
        settled_d      = settled_q;
        kept_d         = kept_q;
        strobing       = 1'b0;
        fail_d         = 1'b0;
        lost_d         = 1'b0;
        valid_d        = valid_q;
        captured_d     = 1'b0;
        flush          = 1'b0;
        begin_search   = 1'b0;
        begin_acquire  = 1'b0;
        begin_capture  = 1'b0;
        begin_recover  = 1'b0;
        begin_wake     = 1'b0;
        begin_step     = 1'b0;
        give_up        = 1'b0;
        step_direction = NONE;

        // per-check tallies; decided is 8 agreeing strobes, or none in 32
        decided = result_q && (agree_next == AGREE_STROBES[3:0] || results_q + 6'd1 == DECISION_STROBES[5:0]);
        if (checking && result_q) begin
            results_d    = results_q + 6'd1;
            agree_d      = agree_next;
            last_class_d = result_class;
        end

        case (state_q)
            // ladder filter settling (S1), everything off; deferred to the
            // first wake when standby is asked at reset
            SETTLE:
                if (timer_q == 11'd0) begin
                    settled_d  = 1'b1;
                    begin_wake = 1'b1;
                end

            STANDBY:
                if (!off_request) begin
                    if (settled_q) begin
                        begin_wake = 1'b1;
                    end else begin
                        state_d = SETTLE;
                        timer_d = SETTLE_CYCLES[10:0] - 11'd1;
                    end
                end

            // enable and precharge; the divider starts on the exit edge
            WAKE:
                if (timer_q == 11'd0) begin
                    if (band_override_q || (valid_q && !search_request_q)) begin
                        begin_acquire = 1'b1;
                        kept_d        = !band_override_q;
                    end else begin
                        begin_search = 1'b1;
                    end
                end

            // band search: settle in the band, then judge the window
            DWELL:
                if (timer_q == 11'd0) begin
                    state_d   = WINDOW_CHECK;
                    timer_d   = DAC_SETTLE[10:0];
                    results_d = 6'd0;
                end

            WINDOW_CHECK: begin
                strobing = 1'b1;
                if (decided && agree_next == AGREE_STROBES[3:0] && result_class != INSIDE) begin
                    begin_step     = 1'b1;
                    step_direction = result_class == ABOVE ? FASTER : SLOWER;
                end else if (decided) begin
                    // inside, or on a window edge within the noise
                    state_d   = ACCEPT_CHECK;
                    timer_d   = DAC_SETTLE[10:0];
                    results_d = 6'd0;
                    dac_d     = TAP_ACCEPT;
                end
            end

            // acceptance rule S4: VCTRL at or below tap 9
            ACCEPT_CHECK: begin
                strobing = 1'b1;
                if (decided && agree_next == AGREE_STROBES[3:0] && result_class == ABOVE) begin
                    begin_step     = 1'b1;
                    step_direction = FASTER;
                end else if (decided) begin
                    begin_acquire = 1'b1;
                end
            end

            // lock detection, comparators quiet until a timeout
            ACQUIRE:
                if (lock_seen) begin
                    begin_capture = 1'b1;
                end else if (timer_q == 11'd0) begin
                    state_d   = ACQUIRE_CHECK;
                    timer_d   = DAC_SETTLE[10:0];
                    results_d = 6'd0;
                    tries_d   = tries_q + 2'd1;
                end

            // timeout: search if VCTRL is out of window, else wait again
            ACQUIRE_CHECK: begin
                strobing = 1'b1;
                if (lock_seen) begin
                    begin_capture = 1'b1;
                end else if (decided && agree_next == AGREE_STROBES[3:0] && result_class != INSIDE) begin
                    give_up = 1'b1;
                end else if (decided) begin
                    if (tries_q == ACQUIRE_TRIES[1:0]) begin
                        give_up = 1'b1;
                    end else begin
                        state_d = ACQUIRE;
                        timer_d = ACQUIRE_CYCLES[10:0] - 11'd1;
                    end
                end
            end

            // 4-step successive search on above_dac, tap below VCTRL; a
            // reason to leave first restarts it with locked low
            CAPTURE:
                if (lock_lost) begin
                    begin_recover = 1'b1;
                end else if (leave) begin
                    if (locked_q)
                        begin_capture = 1'b1;
                end else if (timer_q == 11'd0 && !waiting_q && !strobe_q && !strobe_late_q) begin
                    strobing  = 1'b1;
                    waiting_d = 1'b1;
                end else if (result_q) begin
                    waiting_d = 1'b0;
                    if (dac_synced)
                        code_d = dac_q;
                    if (bit_q == 2'd0) begin
                        state_d    = LOCKED;
                        dac_d      = dac_synced ? dac_q : code_q;
                        captured_d = 1'b1;
                    end else begin
                        bit_d   = bit_q - 2'd1;
                        dac_d   = (dac_synced ? dac_q : code_q) | (4'b0001 << (bit_q - 2'd1));
                        timer_d = DAC_SETTLE[10:0];
                    end
                end

            LOCKED:
                if (lock_lost)
                    begin_recover = 1'b1;

            // lost lock: relock in place, or search when VCTRL has left the window
            RECOVER: begin
                strobing = 1'b1;
                if (lock_seen)
                    begin_capture = 1'b1;
                else if (decided && agree_next == AGREE_STROBES[3:0] && result_class != INSIDE)
                    give_up = 1'b1;
                else if (timer_q == 11'd0)
                    give_up = 1'b1;
                else if (decided)
                    results_d = 6'd0;
            end

            FAIL:
                if (calibrate)
                    state_d = STANDBY;

            default: state_d = STANDBY;
        endcase

        // leaving lock, once locked has fallen
        if (lock_state && leave && !locked_q && !lock_lost) begin
            begin_capture = 1'b0;
            if (stopped_synced) begin
                begin_wake = 1'b1;
            end else if (restart_search || search_request_q) begin
                begin_search = 1'b1;
            end else if (judged_out) begin
                begin_step     = 1'b1;
                step_direction = capture_code_q < TAP_LOW ? SLOWER : FASTER;
            end
        end
        if (begin_capture && state_q == CAPTURE)
            flush = 1'b1;

        // a stopped reference: wake again once it is back
        if (stopped_synced && running && !lock_state) begin
            begin_wake    = 1'b1;
            begin_search  = 1'b0;
            begin_acquire = 1'b0;
            begin_capture = 1'b0;
            begin_recover = 1'b0;
            begin_step    = 1'b0;
            give_up       = 1'b0;
            state_d       = state_q;
        end
        if (stopped_synced && running)
            lost_d = 1'b1;

        // commands restart a running search or loop
        if (restart_search && running && !lock_state && !begin_wake) begin
            begin_search  = 1'b1;
            begin_acquire = 1'b0;
            begin_capture = 1'b0;
            begin_recover = 1'b0;
            begin_step    = 1'b0;
            give_up       = 1'b0;
            captured_d    = 1'b0;
            state_d       = state_q;
        end

        // a failed round searches again, up to SEARCH_TRIES searches in a row
        if (give_up) begin
            if (searches_q >= SEARCH_TRIES[1:0])
                fail_d = 1'b1;
            else
                begin_search = 1'b1;
        end

        // a band step fails on a reversal or beyond an end band
        if (begin_step) begin
            if (step_direction == FASTER ? (band_q == BAND_TOP || direction_q == SLOWER)
                                         : (band_q == 3'd0 || direction_q == FASTER))
                fail_d = 1'b1;
        end

        // a manual band replaces the search
        if (begin_search && band_override_q) begin
            begin_search  = 1'b0;
            begin_acquire = 1'b1;
            band_d        = manual_band_q;
            if (searches_q != 2'd3)
                searches_d = searches_q + 2'd1;
        end

        go_standby = off_request && !(lock_state && locked_q);

        if (go_standby) begin
            state_d = STANDBY;
        end else if (fail_d) begin
            state_d = FAIL;
        end else begin
            if (begin_wake) begin
                state_d     = WAKE;
                timer_d     = WAKE_CYCLES[10:0] - 11'd1;
                direction_d = NONE;
                if (band_override_q)
                    band_d = manual_band_q;
                else if (valid_q && !search_request_q)
                    band_d = capture_band_q;
                else
                    band_d = BAND_MID;
                if (dac_override_q)
                    dac_d = manual_dac_q;
                else if (valid_q && !search_request_q)
                    dac_d = capture_code_q;
                else
                    dac_d = TAP_PRECHARGE;
            end
            if (begin_search) begin
                state_d     = DWELL;
                timer_d     = DWELL_CYCLES[10:0] - 11'd1;
                direction_d = NONE;
                band_d      = BAND_MID;
                dac_d       = TAP_LOW;
            end
            if (begin_step) begin
                state_d     = DWELL;
                timer_d     = DWELL_CYCLES[10:0] - 11'd1;
                direction_d = step_direction;
                band_d      = step_direction == FASTER ? band_q + 3'd1 : band_q - 3'd1;
                dac_d       = TAP_LOW;
            end
            if (begin_acquire) begin
                state_d = ACQUIRE;
                timer_d = ACQUIRE_CYCLES[10:0] - 11'd1;
                tries_d = 2'd0;
                dac_d   = TAP_LOW;
            end
            if (begin_capture) begin
                state_d   = CAPTURE;
                timer_d   = DAC_SETTLE[10:0];
                bit_d     = 2'd3;
                code_d    = 4'd0;
                dac_d     = 4'b1000;
                waiting_d = 1'b0;
            end
            if (begin_recover) begin
                state_d   = RECOVER;
                timer_d   = ACQUIRE_CYCLES[10:0] - 11'd1;
                results_d = 6'd0;
                dac_d     = TAP_LOW;
                lost_d    = 1'b1;
            end
        end

        // counters run only where they count, and across a timeout check
        if (!(state_d == ACQUIRE || state_d == ACQUIRE_CHECK || state_d == RECOVER)
            || (state_d != state_q && !(state_q == ACQUIRE || state_q == ACQUIRE_CHECK)))
            lock_count_d = 5'd0;
        if (!(state_d == CAPTURE || state_d == LOCKED))
            unlock_count_d = 3'd0;
        if (lock_count_d > LOCK_CYCLES[4:0])
            lock_count_d = LOCK_CYCLES[4:0];

        // a search or a band step puts the kept band in doubt
        search_started = (begin_search || begin_step) && state_d == DWELL;
        if (search_started) begin
            valid_d = 1'b0;
            kept_d  = 1'b0;
        end
        if (fail_d || captured_d)
            valid_d = captured_d && !fail_d;
        if (ratio_changed)
            valid_d = 1'b0;

        // searches in a row without a lock; a command, a wake or a lock clears them
        if (restart_search || state_d == WAKE || state_d == CAPTURE)
            searches_d = 2'd0;
        if (state_d == DWELL && (begin_search || (begin_step && lock_state)) && searches_d != 2'd3)
            searches_d = searches_d + 2'd1;

        locked_d = (state_d == CAPTURE || state_d == LOCKED) && !leave;

        // one strobe every other cycle after the DAC has settled; the timer
        // of recovery is its time-out, and its DAC was set on entry
        strobe_d = strobing && state_d == state_q && !strobe_q
                   && (timer_q == 11'd0 || state_q == RECOVER)
                   && (state_q != CAPTURE || !waiting_q);
    end

    //--------------------------------------------------------------------------
    // State, counters and codes
    //--------------------------------------------------------------------------
    always_ff @(posedge gated_clock or negedge resetting_n)
        if (!resetting_n) begin
            state_q        <= SETTLE;
            timer_q        <= SETTLE_CYCLES[10:0] - 11'd1;
            lock_count_q   <= 5'd0;
            unlock_count_q <= 3'd0;
            results_q      <= 6'd0;
            agree_q        <= 4'd0;
            last_class_q   <= INSIDE;
            direction_q    <= NONE;
            tries_q        <= 2'd0;
            searches_q     <= 2'd0;
            bit_q          <= 2'd0;
            waiting_q      <= 1'b0;
            band_q         <= BAND_MID;
            dac_q          <= TAP_PRECHARGE;
            code_q         <= 4'd0;
            strobe_q       <= 1'b0;
            strobe_late_q  <= 1'b0;
            result_q       <= 1'b0;
            settled_q      <= 1'b0;
            kept_q         <= 1'b0;
            valid_q        <= 1'b0;
            capture_band_q <= BAND_MID;
            capture_code_q <= TAP_PRECHARGE;
        end else begin
            state_q        <= state_d;
            timer_q        <= timer_d;
            lock_count_q   <= lock_count_d;
            unlock_count_q <= unlock_count_d;
            results_q      <= results_d;
            agree_q        <= agree_d;
            last_class_q   <= last_class_d;
            direction_q    <= direction_d;
            tries_q        <= tries_d;
            searches_q     <= searches_d;
            bit_q          <= bit_d;
            waiting_q      <= waiting_d;
            band_q         <= band_d;
            dac_q          <= dac_d;
            code_q         <= code_d;
            strobe_q       <= strobe_d;
            // results in flight are dropped on a change of state
            strobe_late_q  <= strobe_q && state_d == state_q && !flush;
            result_q       <= strobe_late_q && state_d == state_q && !flush;
            settled_q      <= settled_d;
            kept_q         <= kept_d;
            valid_q        <= valid_d;
            if (captured_d) begin
                capture_band_q <= band_q;
                capture_code_q <= dac_synced ? dac_q : code_q;
            end
        end

    //--------------------------------------------------------------------------
    // Control and status registers
    //--------------------------------------------------------------------------
    always_ff @(posedge gated_clock or negedge resetting_n)
        if (!resetting_n) begin
            run_q            <= 1'b1;
            band_override_q  <= 1'b0;
            dac_override_q   <= 1'b0;
            manual_band_q    <= BAND_MID;
            manual_dac_q     <= TAP_PRECHARGE;
            ratio_q          <= RATIO_RESET;
            lost_lock_q      <= 1'b0;
            cal_fail_q       <= 1'b0;
            bad_write_q      <= 1'b0;
            search_request_q <= 1'b0;
        end else begin
            if (write_control) begin
                run_q           <= write_data[0];
                band_override_q <= write_data[2];
                dac_override_q  <= write_data[3];
            end
            if (write_band)     manual_band_q <= write_data[2:0];
            if (write_dac)      manual_dac_q  <= write_data[3:0];
            if (ratio_accepted) ratio_q       <= write_data[4:0];

            if (write_status && write_data[1]) lost_lock_q <= 1'b0;
            else if (lost_d)                   lost_lock_q <= 1'b1;
            if (write_status && write_data[3]) bad_write_q <= 1'b0;
            else if (write_refused)            bad_write_q <= 1'b1;

            if (fail_d && !go_standby)
                cal_fail_q <= 1'b1;
            else if (search_started)
                cal_fail_q <= 1'b0;

            // a search is owed after a command or a new ratio, until one
            // starts or a manual band replaces it
            if (search_started || (begin_acquire && band_override_q && state_d == ACQUIRE))
                search_request_q <= 1'b0;
            else if (restart_search)
                search_request_q <= 1'b1;
        end

    //--------------------------------------------------------------------------
    // Outputs
    //--------------------------------------------------------------------------
    logic       enable_q, precharge_q, reset_b_q;
    logic [1:0] r_select_q;
    logic [4:0] ratio_d;

    assign ratio_d = ratio_accepted ? write_data[4:0] : ratio_q;

    always_ff @(posedge gated_clock or negedge resetting_n)
        if (!resetting_n) begin
            enable_q     <= 1'b0;
            precharge_q  <= 1'b0;
            reset_b_q    <= 1'b0;
            locked_q     <= 1'b0;
            watchdog_run <= 1'b0;
            r_select_q   <= 2'd3;
        end else begin
            enable_q     <= !(state_d == STANDBY || state_d == SETTLE || state_d == FAIL);
            precharge_q  <= state_d == WAKE;
            reset_b_q    <= !(state_d == STANDBY || state_d == SETTLE || state_d == WAKE || state_d == FAIL);
            locked_q     <= locked_d;
            watchdog_run <= reset_b_q;
            if (ratio_d >= 5'd16)      r_select_q <= 2'd3;
            else if (ratio_d >= 5'd14) r_select_q <= 2'd2;
            else if (ratio_d >= 5'd12) r_select_q <= 2'd1;
            else                       r_select_q <= 2'd0;
        end

    // The gate opens for anything that can change a register: a write, a
    // wake, the release of reset, and every state but a settled standby or
    // fail. It closes once enable has fallen and the watchdog is quiet.
    logic resting;

    assign resting = ((state_q == STANDBY && off_request) || (state_q == FAIL && !off_request))
                     && !enable_q && !watchdog_run && stopped_sync == 2'b00;
    assign clock_enable = !resetting_n || !resting || write_enable;

    assign ratio     = ratio_q;
    assign band      = band_q;
    assign dac       = dac_q;
    assign r_select  = r_select_q;
    assign enable    = enable_q;
    assign precharge = precharge_q;
    assign strobe    = strobe_q;
    assign reset_b   = reset_b_q;
    assign locked    = locked_q && !reference_stopped;

endmodule
