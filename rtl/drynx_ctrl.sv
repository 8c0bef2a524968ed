// Drynx start-up sequencer, band search, sampler calibration, lock detection and register block.
//
// The sequencer runs on clk75 and walks OFF, BIAS, BAND, ACQ, CAL, TRACK and LOCK, falling
// back through LOL to a new band search or ending in FAIL. CAL trims dly against the
// sampler's own decisions with the ring free-running under injection, by coarse steps up
// from code 0 and a bisection. A ref_clk front end takes every sampler decision and
// polarity bit and hands them to clk75 in pairs, a Gray counter on div_clk is read over
// windows of 128 reference cycles, and a watchdog on div_clk forces the sequencer back to
// BAND when the reference (and so clk75) stops.

module drynx_ctrl (
    input  logic        rst_n,
    input  logic        clk75,
    input  logic        ref_clk,
    input  logic        div_clk,

    input  logic        early_level,
    input  logic        polarity,

    input  logic [5:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,

    output logic        bias_en,
    output logic [4:0]  band,
    output logic        sel34,
    output logic        preset,
    output logic        pfd_en,
    output logic        inj_en,
    output logic        trk_en,
    output logic        trk_coarse,
    output logic [3:0]  coarse_steps,
    output logic        buf_en,
    output logic [1:0]  pw,
    output logic [6:0]  dly,
    output logic        lock,
    output logic        lol,
    output logic        cal_fail
);

    // sequencing constants
    localparam int IGNORE_CYCLES = 16;
    localparam int COARSE_RUN = 64;
    localparam int LOCK_WINDOW = 64;
    localparam int LOCK_SIGN_CHANGES = 4;
    localparam int POLARITY_STABLE = 256;
    localparam int TRACK_TIMEOUT = 512;
    localparam int SAME_SIGN_LIMIT = 512;
    localparam int COUNT_CYCLES = 128;
    localparam int LOL_RETRIES = 2;
    localparam int COARSE_STEPS = 8;
    localparam int BIAS_CYCLES_75 = 75;

    localparam int WINDOW_75 = COUNT_CYCLES / 2;
    localparam int BAND_SETTLE_75 = 15;
    // The search fails when the closest band counts more than 3 (2.3%) from the target.
    // A target between two bands lies within half a band step (1.6%) of one of them, so
    // only a target beyond an edge band can fail, and one just past it still passes.
    localparam int BAND_TOLERANCE = 3;
    localparam int ACQ_WINDOWS = 16;
    // 2 us with the PFD on after the two counts, for the loop's slow pole (R1 C1)
    localparam int ACQ_HOLD_75 = 150;
    localparam int WATCHDOG_CYCLES = 16;
    localparam int RUN_MAX = 1023;

    // calibration
    // s1 reaches the polarity latch inverted in the top, so the timed lock state reads 1 there
    // (the sampler bench, wired the other way, reads 0).
    localparam logic POLARITY_TIMED = 1'b1;
    // 16 codes are about T/8 at the slow corner's trim step, the largest
    localparam int CAL_COARSE_STEP = 16;
    localparam int COARSE_DECISIONS = 8;
    localparam int BISECTION_DECISIONS = 32;
    localparam int CHECK_DECISIONS = 8;
    localparam int CAL_RESTARTS = 1;
    localparam int DLY_TOP = 127;

    // pulse width per mode after reset
    localparam int PW_DEFAULT_2G4 = 1;
    localparam int PW_DEFAULT_1G8 = 2;

    // register map
    localparam logic [5:0] ADDR_CONTROL     = 6'h00;
    localparam logic [5:0] ADDR_PUMP        = 6'h01;
    localparam logic [5:0] ADDR_STATUS      = 6'h02;
    localparam logic [5:0] ADDR_COUNT       = 6'h03;
    localparam logic [5:0] ADDR_EARLY       = 6'h04;
    localparam logic [5:0] ADDR_LATE        = 6'h05;
    localparam logic [5:0] ADDR_PW          = 6'h06;
    localparam logic [5:0] ADDR_DLY         = 6'h07;
    localparam logic [5:0] ADDR_CALIBRATION = 6'h08;

    typedef enum logic [3:0] {
        OFF   = 4'd0,
        BIAS  = 4'd1,
        BAND  = 4'd2,
        ACQ   = 4'd3,
        CAL   = 4'd4,
        TRACK = 4'd5,
        LOCK  = 4'd6,
        LOL   = 4'd7,
        FAIL  = 4'd8
    } state_t;

    // calibration steps and their outcomes
    localparam logic [1:0] STEP_COARSE = 2'd0;
    localparam logic [1:0] STEP_BISECT = 2'd1;
    localparam logic [1:0] STEP_CHECK  = 2'd2;
    localparam logic [1:0] CAL_MOVE    = 2'd0;
    localparam logic [1:0] CAL_MISS    = 2'd1;
    localparam logic [1:0] CAL_FOUND   = 2'd2;

    // reset release per clock
    logic [1:0] rst75_sync, rstref_sync, rstdiv_sync;
    logic rst75_n, rstref_n, rstdiv_n;

    always_ff @(posedge clk75 or negedge rst_n)
        if (!rst_n) rst75_sync <= 2'b00;
        else        rst75_sync <= {rst75_sync[0], 1'b1};

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) rstref_sync <= 2'b00;
        else        rstref_sync <= {rstref_sync[0], 1'b1};

    always_ff @(posedge div_clk or negedge rst_n)
        if (!rst_n) rstdiv_sync <= 2'b00;
        else        rstdiv_sync <= {rstdiv_sync[0], 1'b1};

    assign rst75_n  = rst75_sync[1];
    assign rstref_n = rstref_sync[1];
    assign rstdiv_n = rstdiv_sync[1];

    // ref_clk front end
    //
    // Each rising ref_clk edge takes the decision and polarity of the previous pulse, about
    // 6 ns after its samp_clk. The levels change again only after the next samp_clk, so
    // the hold margin at this edge is the pulse delay plus dly (about 50 to 300 ps), which
    // the flow must keep against the refbuf's skew. clk75 is sampled at the falling
    // ref_clk edge, half a period from its own edges, to find the ref_clk edges on which
    // clk75 falls. The pairs are launched only on those edges and are captured by clk75
    // one reference period later, so that crossing has a whole ref_clk period of setup
    // and of hold against the skew between the two clocks.
    logic       clk75_high;
    logic       early_held, polarity_held;
    logic [1:0] early_pair, polarity_pair;

    always_ff @(negedge ref_clk or negedge rstref_n)
        if (!rstref_n) clk75_high <= 1'b0;
        else           clk75_high <= clk75;

    always_ff @(posedge ref_clk or negedge rstref_n)
        if (!rstref_n) begin
            early_held    <= 1'b0;
            polarity_held <= 1'b0;
            early_pair    <= 2'b00;
            polarity_pair <= 2'b00;
        end else begin
            early_held    <= early_level;
            polarity_held <= polarity;
            if (clk75_high) begin
                early_pair    <= {early_held, early_level};
                polarity_pair <= {polarity_held, polarity};
            end
        end

    // div_clk counter and watchdog
    logic [9:0] div_binary, div_gray;
    logic [2:0] toggle_sync;
    logic [1:0] armed_sync;
    logic [4:0] quiet_cycles;
    logic       ref_lost;
    logic       clk75_toggle, armed;
    logic       running;

    always_ff @(posedge div_clk or negedge rstdiv_n)
        if (!rstdiv_n) begin
            div_binary   <= 10'd0;
            div_gray     <= 10'd0;
            toggle_sync  <= 3'b000;
            armed_sync   <= 2'b00;
            quiet_cycles <= 5'd0;
            ref_lost     <= 1'b0;
        end else begin
            div_binary  <= div_binary + 10'd1;
            div_gray    <= (div_binary + 10'd1) ^ ((div_binary + 10'd1) >> 1);
            toggle_sync <= {toggle_sync[1:0], clk75_toggle};
            armed_sync  <= {armed_sync[0], armed};
            if (toggle_sync[2] != toggle_sync[1])
                quiet_cycles <= 5'd0;
            else if (quiet_cycles != 5'(WATCHDOG_CYCLES))
                quiet_cycles <= quiet_cycles + 5'd1;
            ref_lost <= armed_sync[1] && quiet_cycles == 5'(WATCHDOG_CYCLES)
                        && toggle_sync[2] == toggle_sync[1];
        end

    // Watchdog hold: ref_lost acts at once on the outputs, with clk75 stopped, and is
    // released to the sequencer through two clk75 stages when the reference returns.
    logic [1:0] lost_sync;
    logic       watchdog_hold, watchdog_75;

    always_ff @(posedge clk75 or negedge rst75_n)
        if (!rst75_n) lost_sync <= 2'b00;
        else          lost_sync <= {lost_sync[0], ref_lost};

    assign watchdog_hold = ref_lost | lost_sync[0] | lost_sync[1];
    assign watchdog_75   = lost_sync[1];

    // register block
    logic       enable, mode_2g4, buf_enable, band_override;
    logic [4:0] band_value;
    logic [3:0] coarse_setting;
    logic [1:0] pw_2g4, pw_1g8;
    logic       dly_override;
    logic [6:0] dly_value;
    logic       lol_clear;

    always_ff @(posedge clk75 or negedge rst75_n)
        if (!rst75_n) begin
            enable         <= 1'b0;
            mode_2g4       <= 1'b1;
            buf_enable     <= 1'b1;
            band_override  <= 1'b0;
            band_value     <= 5'd0;
            coarse_setting <= 4'(COARSE_STEPS);
            pw_2g4         <= 2'(PW_DEFAULT_2G4);
            pw_1g8         <= 2'(PW_DEFAULT_1G8);
            dly_override   <= 1'b0;
            dly_value      <= 7'd0;
            lol_clear      <= 1'b0;
        end else begin
            lol_clear <= 1'b0;
            if (we) begin
                case (addr)
                    ADDR_CONTROL: begin
                        enable        <= wdata[0];
                        mode_2g4      <= wdata[1];
                        buf_enable    <= wdata[2];
                        band_override <= wdata[3];
                        band_value    <= wdata[8:4];
                    end
                    ADDR_PUMP:   coarse_setting <= wdata[3:0];
                    ADDR_STATUS: lol_clear      <= wdata[10];
                    ADDR_PW: begin
                        pw_2g4 <= wdata[1:0];
                        pw_1g8 <= wdata[5:4];
                    end
                    ADDR_DLY: begin
                        dly_value    <= wdata[6:0];
                        dly_override <= wdata[7];
                    end
                    default: ;
                endcase
            end
        end

    // count windows
    //
    // The Gray count crosses into clk75 through two stages, and its difference over
    // WINDOW_75 clk75 cycles is the count of div_clk over 128 reference cycles.
    logic [9:0] gray_meta, gray_sync, div_now, window_start, last_count;
    logic [4:0] settle_left;
    logic [5:0] window_left;
    logic       counting, count_on, count_done;
    logic       count_restart;
    logic [4:0] restart_settle;

    function automatic logic [9:0] gray_to_binary(input logic [9:0] gray);
        logic [9:0] binary;
        binary[9] = gray[9];
        for (int i = 8; i >= 0; i--) binary[i] = binary[i + 1] ^ gray[i];
        return binary;
    endfunction

    assign div_now = gray_to_binary(gray_sync);

    always_ff @(posedge clk75 or negedge rst75_n)
        if (!rst75_n) begin
            gray_meta    <= 10'd0;
            gray_sync    <= 10'd0;
            window_start <= 10'd0;
            last_count   <= 10'd0;
            settle_left  <= 5'd0;
            window_left  <= 6'd0;
            counting     <= 1'b0;
            count_done   <= 1'b0;
        end else begin
            gray_meta  <= div_gray;
            gray_sync  <= gray_meta;
            count_done <= 1'b0;
            if (count_restart || !count_on) begin
                settle_left <= restart_settle;
                counting    <= 1'b0;
            end else if (!counting) begin
                if (settle_left != 5'd0)
                    settle_left <= settle_left - 5'd1;
                else begin
                    counting     <= 1'b1;
                    window_start <= div_now;
                    window_left  <= 6'(WINDOW_75 - 1);
                end
            end else if (window_left == 6'd0) begin
                count_done   <= 1'b1;
                last_count   <= div_now - window_start;
                window_start <= div_now;
                window_left  <= 6'(WINDOW_75 - 1);
            end else
                window_left <= window_left - 6'd1;
        end

    // decision rules
    //
    // Two decisions arrive each clk75 cycle, the older first, each marked with whether its
    // pulse was injected and with the tag of the dly code it was made at. Unmarked ones
    // are dropped. In TRACK and LOCK the first IGNORE_CYCLES injected decisions are
    // ignored, and after them a polarity reading of the other state is loss of lock: past
    // the correction curve's wrap the tracking loop has a second rest there, with inverted
    // polarity and alternating decisions. The rest enter the run and the window of sign
    // changes.
    logic [4:0]             ignore_left;
    logic [8:0]             polarity_age;
    logic                   decision_last;
    logic [9:0]             run;
    logic [LOCK_WINDOW-1:0] change_history;
    logic [6:0]             change_count;
    logic [1:0]             early_75, polarity_75, injected_75, tag_75;
    logic                   injected_last, inj_q, tag_last, tag_q;

    logic [4:0]             ignore_next;
    logic [8:0]             age_next;
    logic                   decision_next;
    logic [9:0]             run_next;
    logic [LOCK_WINDOW-1:0] history_next;
    logic [6:0]             changes_next;
    logic                   polarity_wrong;
    logic [1:0]             early_taken, late_taken;
    logic [15:0]            early_total, late_total;

    always @* begin : rules
        logic [4:0]             ignore;
        logic                   last_decision, wrong;
        logic [8:0]             age;
        logic [9:0]             length;
        logic [LOCK_WINDOW-1:0] history;
        logic [6:0]             changes;

        ignore        = ignore_left;
        age           = polarity_age;
        last_decision = decision_last;
        length        = run;
        history       = change_history;
        changes       = change_count;
        wrong         = 1'b0;
        early_taken   = 2'd0;
        late_taken    = 2'd0;
        for (int i = 1; i >= 0; i--) begin
            if (injected_75[i]) begin
                if (age != 9'(POLARITY_STABLE)) age = age + 9'd1;
                if (ignore != 5'd0)
                    ignore = ignore - 5'd1;
                else if (polarity_75[i] != POLARITY_TIMED)
                    wrong = 1'b1;
                else begin
                    if (length != 10'd0 && early_75[i] != last_decision) begin
                        changes = changes + 7'd1 - 7'(history[LOCK_WINDOW-1]);
                        history = {history[LOCK_WINDOW-2:0], 1'b1};
                        length  = 10'd1;
                    end else begin
                        changes = changes - 7'(history[LOCK_WINDOW-1]);
                        history = {history[LOCK_WINDOW-2:0], 1'b0};
                        if (length != 10'(RUN_MAX)) length = length + 10'd1;
                    end
                    last_decision = early_75[i];
                    if (early_75[i]) early_taken = early_taken + 2'd1;
                    else             late_taken  = late_taken + 2'd1;
                end
            end
        end

        ignore_next    = ignore;
        age_next       = age;
        decision_next  = last_decision;
        run_next       = length;
        history_next   = history;
        changes_next   = changes;
        polarity_wrong = wrong;
    end

    // calibration readings
    //
    // A step's decisions are counted up to its number, and the step reads a hit when more
    // than half of them are early in the timed state. Any decision of the other state is
    // remembered for the final check.
    logic [4:0] cal_ignore, cal_ignore_next;
    logic [5:0] cal_taken, cal_taken_next, cal_hits, cal_hits_next, cal_needed;
    logic       cal_other, cal_other_next, cal_tag;
    logic [1:0] cal_step;

    assign cal_needed = cal_step == STEP_BISECT ? 6'(BISECTION_DECISIONS)
                      : cal_step == STEP_CHECK  ? 6'(CHECK_DECISIONS) : 6'(COARSE_DECISIONS);

    always @* begin : readings
        logic [4:0] ignore;
        logic [5:0] taken, hits;
        logic       other;

        ignore = cal_ignore;
        taken  = cal_taken;
        hits   = cal_hits;
        other  = cal_other;
        for (int i = 1; i >= 0; i--) begin
            if (injected_75[i] && tag_75[i] == cal_tag) begin
                if (ignore != 5'd0)
                    ignore = ignore - 5'd1;
                else if (taken != cal_needed) begin
                    taken = taken + 6'd1;
                    if (polarity_75[i] != POLARITY_TIMED) other = 1'b1;
                    else if (early_75[i])                 hits  = hits + 6'd1;
                end
            end
        end

        cal_ignore_next = ignore;
        cal_taken_next  = taken;
        cal_hits_next   = hits;
        cal_other_next  = other;
    end

    // sequencer
    state_t     state;
    logic [6:0] bias_timer;
    logic [2:0] search_step;
    logic [4:0] search_result, best_band, second_band;
    logic       second_left;
    logic [9:0] best_diff;
    logic [4:0] acq_windows;
    logic       near_run, acq_hold;
    logic [7:0] hold_left;
    logic [6:0] cal_code, cal_low, cal_high, cal_found;
    logic [1:0] cal_restarts;
    logic       cal_valid;
    logic [9:0] track_cycles;
    logic [1:0] retries;
    logic       lock_flag, lol_flag, fail_flag, coarse_flag;
    logic       rules_on;

    logic [9:0] count_diff;
    logic       count_near, count_high, better;
    logic [4:0] final_band, first_band, trial_band;
    logic [9:0] final_diff;
    logic       cal_done, cal_hit;
    logic [6:0] code_next, low_next, high_next;
    logic [1:0] step_next, cal_outcome;
    logic       lock_ready, lock_lost;
    logic       injecting;

    assign count_high = last_count >= 10'(COUNT_CYCLES);
    assign count_diff = count_high ? last_count - 10'(COUNT_CYCLES) : 10'(COUNT_CYCLES) - last_count;
    assign count_near = count_diff <= 10'd1;
    // of two bands that count equally far from the target, the lower code wins
    assign better     = count_diff < best_diff || (count_diff == best_diff && band < best_band);
    assign final_band = better ? band : best_band;
    assign final_diff = better ? count_diff : best_diff;
    assign first_band = band_override ? band_value : 5'b10000;
    // a count at or above the target keeps the bit, since a higher band code is slower
    assign trial_band = count_high ? band : search_result;

    assign cal_done = cal_taken_next == cal_needed;
    assign cal_hit  = cal_hits_next > (cal_needed >> 1);

    assign lock_ready = changes_next >= 7'(LOCK_SIGN_CHANGES) && age_next == 9'(POLARITY_STABLE)
                        && count_near && !polarity_wrong;
    assign lock_lost  = polarity_wrong || run_next > 10'(SAME_SIGN_LIMIT)
                        || (count_done && !count_restart && !count_near);

    assign injecting = state == CAL || state == TRACK || state == LOCK;
    assign running   = state == BAND || state == ACQ || injecting || state == LOL;
    assign count_on  = state == BAND || state == ACQ || injecting;

    // calibration's next step
    //
    // Coarse steps go up from code 0 to the first hit, and the bisection keeps the lowest
    // hit above the highest code that read no hit. A hit at code 0 or no hit up to DLY_TOP
    // is a miss, since the trim cannot bracket the timed state's turn, and so is a decision
    // of the other state at the final check.
    always @* begin : next_step
        step_next   = cal_step;
        code_next   = cal_code;
        low_next    = cal_low;
        high_next   = cal_high;
        cal_outcome = CAL_MOVE;
        case (cal_step)
            STEP_COARSE:
                if (cal_hit) begin
                    if (cal_code == 7'd0)
                        cal_outcome = CAL_MISS;
                    else begin
                        high_next = cal_code;
                        step_next = STEP_BISECT;
                    end
                end else if (cal_code == 7'(DLY_TOP))
                    cal_outcome = CAL_MISS;
                else begin
                    low_next  = cal_code;
                    code_next = cal_code >= 7'(DLY_TOP - CAL_COARSE_STEP) ? 7'(DLY_TOP)
                              : cal_code + 7'(CAL_COARSE_STEP);
                end
            STEP_BISECT:
                if (cal_hit) high_next = cal_code;
                else         low_next  = cal_code;
            default:
                cal_outcome = cal_other_next ? CAL_MISS : CAL_FOUND;
        endcase
        if (step_next == STEP_BISECT) begin
            if (high_next - low_next == 7'd1) begin
                step_next = STEP_CHECK;
                code_next = high_next;
            end else
                code_next = 7'((8'(low_next) + 8'(high_next)) >> 1);
        end
    end

    // the watchdog is armed from a flop, since armed crosses into div_clk
    always_ff @(posedge clk75 or negedge rst75_n)
        if (!rst75_n) begin
            clk75_toggle <= 1'b0;
            armed        <= 1'b0;
        end else begin
            clk75_toggle <= ~clk75_toggle;
            armed        <= running;
        end

    // A pair taken at a clk75 edge holds the second pulse of the cycle before last and the
    // first pulse of the last cycle, so inj_q and tag_q in those two cycles mark them.
    always_ff @(posedge clk75 or negedge rst75_n)
        if (!rst75_n) begin
            early_75      <= 2'b00;
            polarity_75   <= 2'b00;
            injected_last <= 1'b0;
            injected_75   <= 2'b00;
            tag_last      <= 1'b0;
            tag_75        <= 2'b00;
        end else begin
            early_75      <= early_pair;
            polarity_75   <= polarity_pair;
            injected_last <= inj_q;
            injected_75   <= {injected_last, inj_q};
            tag_last      <= tag_q;
            tag_75        <= {tag_last, tag_q};
        end

    // state entries, each written once
    task automatic start_band_search();
        state          <= BAND;
        search_step    <= 3'd0;
        search_result  <= 5'd0;
        band           <= first_band;
        count_restart  <= 1'b1;
        restart_settle <= 5'(BAND_SETTLE_75);
    endtask

    // The windows restart with no settling, since the band does not change again.
    task automatic start_acquisition(input logic [4:0] chosen);
        state          <= ACQ;
        band           <= chosen;
        acq_windows    <= 5'd0;
        near_run       <= 1'b0;
        acq_hold       <= 1'b0;
        count_restart  <= 1'b1;
        restart_settle <= 5'd0;
    endtask

    // A new code, step or attempt toggles the tag, so that the decisions still on their
    // way from the last code are not counted for this one.
    task automatic new_reading();
        cal_tag   <= ~cal_tag;
        cal_taken <= 6'd0;
        cal_hits  <= 6'd0;
        cal_other <= 1'b0;
    endtask

    task automatic start_calibration();
        state        <= CAL;
        cal_code     <= 7'd0;
        cal_step     <= STEP_COARSE;
        cal_low      <= 7'd0;
        cal_ignore   <= 5'(IGNORE_CYCLES);
        cal_restarts <= state == CAL ? cal_restarts + 2'd1 : 2'd0;
        new_reading();
    endtask

    task automatic next_reading();
        cal_code <= code_next;
        cal_step <= step_next;
        cal_low  <= low_next;
        cal_high <= high_next;
        new_reading();
    endtask

    // The count windows run on from ACQ, so TRACK's first count is already near.
    task automatic start_tracking();
        state        <= TRACK;
        rules_on     <= 1'b1;
        track_cycles <= 10'd0;
    endtask

    always_ff @(posedge clk75 or negedge rst75_n)
        if (!rst75_n) begin
            state          <= OFF;
            bias_timer     <= 7'd0;
            band           <= 5'd0;
            search_step    <= 3'd0;
            search_result  <= 5'd0;
            second_band    <= 5'd0;
            second_left    <= 1'b0;
            best_band      <= 5'd0;
            best_diff      <= 10'h3ff;
            acq_windows    <= 5'd0;
            near_run       <= 1'b0;
            acq_hold       <= 1'b0;
            hold_left      <= 8'd0;
            cal_step       <= STEP_COARSE;
            cal_code       <= 7'd0;
            cal_low        <= 7'd0;
            cal_high       <= 7'd0;
            cal_found      <= 7'd0;
            cal_restarts   <= 2'd0;
            cal_valid      <= 1'b0;
            cal_tag        <= 1'b0;
            cal_ignore     <= 5'd0;
            cal_taken      <= 6'd0;
            cal_hits       <= 6'd0;
            cal_other      <= 1'b0;
            track_cycles   <= 10'd0;
            retries        <= 2'd0;
            lock_flag      <= 1'b0;
            lol_flag       <= 1'b0;
            fail_flag      <= 1'b0;
            coarse_flag    <= 1'b0;
            rules_on       <= 1'b0;
            count_restart  <= 1'b0;
            restart_settle <= 5'd0;
            ignore_left    <= 5'd0;
            polarity_age   <= 9'd0;
            decision_last  <= 1'b0;
            run            <= 10'd0;
            change_history <= '0;
            change_count   <= 7'd0;
            early_total    <= 16'd0;
            late_total     <= 16'd0;
        end else begin
            count_restart <= 1'b0;

            // decision rules, on in TRACK and LOCK
            //
            // The first pulses after the reference returns are not injected, since the
            // watchdog's hold keeps inj_en low, but they reach the rules in the pair of the
            // edge at which the hold reaches the sequencer. The rules take nothing there.
            if (rules_on && !watchdog_75) begin
                ignore_left    <= ignore_next;
                polarity_age   <= age_next;
                decision_last  <= decision_next;
                run            <= run_next;
                change_history <= history_next;
                change_count   <= changes_next;
                coarse_flag    <= run_next >= 10'(COARSE_RUN);
                early_total    <= early_total + 16'(early_taken);
                late_total     <= late_total + 16'(late_taken);
            end else begin
                ignore_left    <= 5'(IGNORE_CYCLES);
                polarity_age   <= 9'd0;
                run            <= 10'd0;
                change_history <= '0;
                change_count   <= 7'd0;
                coarse_flag    <= 1'b0;
            end

            // calibration tallies
            if (state == CAL) begin
                cal_ignore <= cal_ignore_next;
                cal_taken  <= cal_taken_next;
                cal_hits   <= cal_hits_next;
                cal_other  <= cal_other_next;
            end

            if (lol_clear) lol_flag <= 1'b0;

            if (!enable) begin
                state     <= OFF;
                lock_flag <= 1'b0;
                lol_flag  <= 1'b0;
                fail_flag <= 1'b0;
                rules_on  <= 1'b0;
                retries   <= 2'd0;
            end else if (watchdog_75 && running) begin
                lock_flag <= 1'b0;
                lol_flag  <= 1'b1;
                rules_on  <= 1'b0;
                start_band_search();
            end else begin
                case (state)
                    OFF: begin
                        bias_timer <= 7'd0;
                        band       <= first_band;
                        cal_valid  <= 1'b0;
                        state      <= BIAS;
                    end

                    BIAS: begin
                        bias_timer <= bias_timer + 7'd1;
                        if (bias_timer == 7'(BIAS_CYCLES_75 - 1)) start_band_search();
                    end

                    // Five counts find the band MSB first. The fifth serves for the band it
                    // was made at, so two more count the candidate's neighbours, or the band
                    // below it and the candidate itself.
                    BAND: begin
                        if (band_override)
                            start_acquisition(band_value);
                        else if (count_done && !count_restart) begin
                            count_restart  <= 1'b1;
                            restart_settle <= 5'(BAND_SETTLE_75);
                            case (search_step)
                                3'd0, 3'd1, 3'd2, 3'd3: begin
                                    search_result <= trial_band;
                                    band          <= trial_band | (5'b01000 >> search_step);
                                    search_step   <= search_step + 3'd1;
                                end
                                3'd4: begin
                                    best_band   <= band;
                                    best_diff   <= count_diff;
                                    second_band <= count_high ? trial_band + 5'd1 : trial_band;
                                    second_left <= !(count_high && trial_band == 5'd31);
                                    if (trial_band != 5'd0) begin
                                        band        <= trial_band - 5'd1;
                                        search_step <= 3'd5;
                                    end else begin
                                        band        <= trial_band;
                                        search_step <= 3'd6;
                                    end
                                end
                                default: begin
                                    best_band <= final_band;
                                    best_diff <= final_diff;
                                    if (search_step == 3'd5 && second_left) begin
                                        band        <= second_band;
                                        search_step <= 3'd6;
                                    end else if (final_diff <= 10'(BAND_TOLERANCE))
                                        start_acquisition(final_band);
                                    else
                                        state <= FAIL;
                                end
                            endcase
                        end
                    end

                    // two counts of 128 +- 1 in a row, then ACQ_HOLD_75 cycles more with
                    // the PFD on
                    ACQ: begin
                        if (acq_hold) begin
                            hold_left <= hold_left - 8'd1;
                            if (hold_left == 8'd0) begin
                                if (dly_override) start_tracking();
                                else              start_calibration();
                            end
                        end else if (count_done && !count_restart) begin
                            acq_windows <= acq_windows + 5'd1;
                            near_run    <= count_near;
                            if (count_near && near_run) begin
                                acq_hold  <= 1'b1;
                                hold_left <= 8'(ACQ_HOLD_75 - 1);
                            end else if (acq_windows >= 5'(ACQ_WINDOWS - 1))
                                state <= FAIL;
                        end
                    end

                    CAL: begin
                        if (cal_done)
                            case (cal_outcome)
                                CAL_FOUND: begin
                                    cal_found <= cal_code;
                                    cal_valid <= 1'b1;
                                    start_tracking();
                                end
                                CAL_MISS:
                                    if (cal_restarts == 2'(CAL_RESTARTS)) state <= FAIL;
                                    else                                  start_calibration();
                                default:
                                    next_reading();
                            endcase
                    end

                    TRACK: begin
                        track_cycles <= track_cycles + 10'd2;
                        if (polarity_wrong)
                            state <= LOL;
                        else if (lock_ready) begin
                            state     <= LOCK;
                            lock_flag <= 1'b1;
                            retries   <= 2'd0;
                        end else if (track_cycles >= 10'(TRACK_TIMEOUT - 2))
                            state <= LOL;
                    end

                    LOCK: begin
                        if (lock_lost) begin
                            state     <= LOL;
                            lock_flag <= 1'b0;
                        end
                    end

                    LOL: begin
                        lol_flag <= 1'b1;
                        rules_on <= 1'b0;
                        if (retries == 2'(LOL_RETRIES))
                            state <= FAIL;
                        else begin
                            retries <= retries + 2'd1;
                            start_band_search();
                        end
                    end

                    default: begin
                        fail_flag <= 1'b1;
                        rules_on  <= 1'b0;
                    end
                endcase
            end
        end

    // outputs
    //
    // Every control is a decoded flop. The watchdog hold then forces the BAND values
    // through one gate each, since clk75 is not running when it acts, and holds the
    // buffers off. pw and dly change only while injection is off, except for CAL's own
    // codes, so CAL, TRACK and LOCK hold both. The buffers stay on from BAND to LOL, so
    // that the ring is loaded alike in every state that counts, calibrates or tracks.
    logic [3:0] state_shown;
    logic       bias_q, preset_q, pfd_q, trk_q, buf_q, sel34_q;
    logic [1:0] pw_q;
    logic [6:0] dly_q;
    logic [3:0] coarse_steps_q;

    always_ff @(posedge clk75 or negedge rst75_n)
        if (!rst75_n) begin
            bias_q         <= 1'b0;
            preset_q       <= 1'b0;
            pfd_q          <= 1'b0;
            inj_q          <= 1'b0;
            trk_q          <= 1'b0;
            buf_q          <= 1'b0;
            sel34_q        <= 1'b0;
            pw_q           <= 2'd0;
            dly_q          <= 7'd0;
            tag_q          <= 1'b0;
            coarse_steps_q <= 4'd0;
            rdata          <= 16'd0;
        end else begin
            bias_q         <= state != OFF;
            preset_q       <= state == BIAS || state == BAND || state == LOL || state == FAIL;
            pfd_q          <= state == ACQ;
            inj_q          <= injecting;
            trk_q          <= state == TRACK || state == LOCK;
            buf_q          <= buf_enable && running;
            sel34_q        <= mode_2g4;
            tag_q          <= cal_tag;
            coarse_steps_q <= coarse_setting;
            if (state == CAL)
                dly_q <= cal_code;
            else if (!injecting)
                dly_q <= dly_override ? dly_value : cal_found;
            if (!injecting)
                pw_q <= mode_2g4 ? pw_2g4 : pw_1g8;
            case (addr)
                ADDR_CONTROL:     rdata <= {7'd0, band_value, band_override, buf_enable, mode_2g4, enable};
                ADDR_PUMP:        rdata <= {12'd0, coarse_setting};
                ADDR_STATUS:      rdata <= {2'd0, retries, cal_fail, lol, lock, band, state_shown};
                ADDR_COUNT:       rdata <= {6'd0, last_count};
                ADDR_EARLY:       rdata <= early_total;
                ADDR_LATE:        rdata <= late_total;
                ADDR_PW:          rdata <= {10'd0, pw_1g8, 2'd0, pw_2g4};
                ADDR_DLY:         rdata <= {8'd0, dly_override, dly_value};
                ADDR_CALIBRATION: rdata <= {6'd0, cal_restarts, cal_valid, cal_found};
                default:          rdata <= 16'd0;
            endcase
        end

    assign state_shown  = watchdog_hold && armed ? BAND : state;

    assign bias_en      = bias_q;
    assign sel34        = sel34_q;
    assign pw           = pw_q;
    assign dly          = dly_q;
    assign coarse_steps = coarse_steps_q;
    assign preset       = preset_q | (watchdog_hold & armed);
    assign pfd_en       = pfd_q & ~watchdog_hold;
    assign inj_en       = inj_q & ~watchdog_hold;
    assign trk_en       = trk_q & ~watchdog_hold;
    assign trk_coarse   = coarse_flag & ~watchdog_hold;
    assign buf_en       = buf_q & ~watchdog_hold;
    assign lock         = lock_flag & ~watchdog_hold;
    assign lol          = lol_flag | (watchdog_hold & armed);
    assign cal_fail     = fail_flag;

endmodule
