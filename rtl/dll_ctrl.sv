// ============================================================================
// dll_ctrl.sv  DLL band calibration and lock supervisor
// ============================================================================

module dll_ctrl #(
    parameter int PRESET_CYCLES  = 4,
    parameter int READ_CYCLES    = 3,
    parameter int RELEASE_CYCLES = 5,
    parameter int SETTLE_CYCLES  = 20,
    parameter int QUALIFY_CYCLES = 8,
    parameter int TIMEOUT_CYCLES = 64,
    parameter int RAIL_CYCLES    = 4,
    parameter int RAIL_QUIET     = 8
) (
    input  logic       clk_div,
    input  logic       rst_n,
    input  logic       ref_lost,
    input  logic       lead,
    input  logic       lag,
    input  logic       lock,
    input  logic       early,
    input  logic       dropped,
    input  logic       rail,
    output logic       clear,
    output logic [1:0] band,
    output logic       preset_fast,
    output logic       preset_slow,
    input  logic [1:0] reg_addr,
    input  logic       reg_wr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,
    output logic       lock_ok,
    output logic       cal_fail
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam int CHECK_CYCLES = PRESET_CYCLES + READ_CYCLES;
    localparam int WAIT_CYCLES  = RELEASE_CYCLES + SETTLE_CYCLES;
    localparam int LONG_WAIT    = (CHECK_CYCLES > WAIT_CYCLES) ? CHECK_CYCLES : WAIT_CYCLES;
    localparam int LONG_HOLD    = (QUALIFY_CYCLES > RAIL_CYCLES) ? QUALIFY_CYCLES : RAIL_CYCLES;
    localparam int LONGEST      = (LONG_WAIT > LONG_HOLD) ? LONG_WAIT : LONG_HOLD;
    localparam int COUNT_BITS   = $clog2(LONGEST + 1);
    localparam int TIMER_BITS   = $clog2(TIMEOUT_CYCLES + 1);

    localparam logic [1:0] ADDR_CONTROL = 2'd0;
    localparam logic [1:0] ADDR_STATUS  = 2'd1;
    localparam logic [1:0] ADDR_STICKY  = 2'd2;

    localparam logic [1:0] CAUSE_NONE     = 2'd0;
    localparam logic [1:0] CAUSE_TOO_FAST = 2'd1;
    localparam logic [1:0] CAUSE_TOO_SLOW = 2'd2;
    localparam logic [1:0] CAUSE_GAP      = 2'd3;

    typedef enum logic [3:0] {
        IDLE,
        FAST_CHECK,
        NEXT_CHECK,
        SLOW_CHECK,
        RETURN,
        SETTLE,
        QUALIFY,
        RECLEAR,
        LOCKED,
        LOST
    } state_t;

    // ------------------------------------------------------------------------
    // Reset synchronisers
    // ------------------------------------------------------------------------

    // The sequencer also resets while ref_lost is high, and leaves reset two
    // clk_div edges after the clock returns.
    logic [1:0] register_reset_sync;
    logic [1:0] sequencer_reset_sync;
    logic       register_rst_n;
    logic       sequencer_rst_n;
    logic       sequencer_arst_n;

    assign sequencer_arst_n = rst_n & ~ref_lost;

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) register_reset_sync <= 2'b00;
        else        register_reset_sync <= {register_reset_sync[0], 1'b1};
    end

    always_ff @(posedge clk_div or negedge sequencer_arst_n) begin
        if (!sequencer_arst_n) sequencer_reset_sync <= 2'b00;
        else                   sequencer_reset_sync <= {sequencer_reset_sync[0], 1'b1};
    end

    assign register_rst_n  = register_reset_sync[1];
    assign sequencer_rst_n = sequencer_reset_sync[1];

    // ------------------------------------------------------------------------
    // Detector synchronisers
    // ------------------------------------------------------------------------

    logic [5:0] detector_meta;
    logic [5:0] detector_sync;
    logic       lead_s, lag_s, lock_s, early_s, dropped_s, rail_s;

    // No reset here, because the sequencer reads these flops only after an
    // end check of seven cycles has flushed them.
    always_ff @(posedge clk_div) begin
        detector_meta <= {rail, dropped, early, lock, lag, lead};
        detector_sync <= detector_meta;
    end

    assign {rail_s, dropped_s, early_s, lock_s, lag_s, lead_s} = detector_sync;

    // ------------------------------------------------------------------------
    // Register block
    // ------------------------------------------------------------------------

    logic       enable;
    logic       override_en;
    logic [1:0] override_band;
    logic       auto_relock;
    logic       relock;
    logic       loss_of_lock;
    logic       ref_lost_seen;
    logic       searching;
    logic [1:0] fail_cause;
    logic       loss_event;
    logic       write_control;
    logic       write_sticky;

    assign write_control = reg_wr && reg_addr == ADDR_CONTROL;
    assign write_sticky  = reg_wr && reg_addr == ADDR_STICKY;

    always_ff @(posedge clk_div or negedge register_rst_n) begin
        if (!register_rst_n) begin
            enable        <= 1'b1;
            override_en   <= 1'b0;
            override_band <= 2'd0;
            auto_relock   <= 1'b1;
            relock        <= 1'b0;
            loss_of_lock  <= 1'b0;
        end else begin
            relock <= write_control & reg_wdata[5];
            if (write_control) begin
                enable        <= reg_wdata[0];
                override_en   <= reg_wdata[1];
                override_band <= reg_wdata[3:2];
                auto_relock   <= reg_wdata[4];
            end
            if (loss_event)
                loss_of_lock <= 1'b1;
            else if (write_sticky && reg_wdata[0])
                loss_of_lock <= 1'b0;
        end
    end

    // ref_lost stops clk_div, so it is held in a flop with an asynchronous
    // set, which the register block reads on the first edge of the returning
    // clock. It clears on the edge after ref_lost falls.
    logic lost_mark;

    always_ff @(posedge clk_div or posedge ref_lost) begin
        if (ref_lost) lost_mark <= 1'b1;
        else          lost_mark <= 1'b0;
    end

    always_ff @(posedge clk_div or negedge register_rst_n) begin
        if (!register_rst_n)
            ref_lost_seen <= 1'b0;
        else if (lost_mark)
            ref_lost_seen <= 1'b1;
        else if (write_sticky && reg_wdata[1])
            ref_lost_seen <= 1'b0;
    end

    always_comb begin
        case (reg_addr)
            ADDR_CONTROL: reg_rdata = {3'b000, auto_relock, override_band, override_en, enable};
            ADDR_STATUS:  reg_rdata = {1'b0, fail_cause, cal_fail, searching, band, lock_ok};
            ADDR_STICKY:  reg_rdata = {6'd0, ref_lost_seen, loss_of_lock};
            default:      reg_rdata = 8'd0;
        endcase
    end

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    state_t                state, state_next;
    logic [COUNT_BITS-1:0] count, count_next;
    logic [TIMER_BITS-1:0] timer, timer_next;
    logic [1:0]            band_next;
    logic                  cal_fail_next;
    logic [1:0]            fail_cause_next;
    logic                  next_read, next_read_next;
    logic                  next_short, next_short_next;
    logic                  restart;
    logic [1:0]            first_band;
    logic                  fast_short;
    logic                  slow_long;
    logic                  held;

    assign searching = !(state == IDLE || state == LOCKED || state == LOST);

    assign first_band = override_en ? override_band : 2'd0;

    // end-check readings and the state of a good lock
    assign fast_short = lead_s | (lock_s & early_s);
    assign slow_long  = lag_s  | (lock_s & ~early_s);
    assign held       = lock_s & ~dropped_s & ~rail_s;

    always_comb begin
        state_next      = state;
        count_next      = count + 1'b1;
        timer_next      = timer;
        band_next       = band;
        cal_fail_next   = cal_fail;
        fail_cause_next = fail_cause;
        next_read_next  = next_read;
        next_short_next = next_short;
        loss_event      = 1'b0;
        restart         = 1'b0;

        case (state)
            IDLE: begin
                count_next = '0;
                restart    = enable;
            end

            // fast end of the band, read under preset_fast
            FAST_CHECK: begin
                if (count == COUNT_BITS'(CHECK_CYCLES - 1)) begin
                    count_next = '0;
                    if (!fast_short) begin
                        restart         = 1'b1;
                        cal_fail_next   = 1'b1;
                        fail_cause_next = (band == 2'd0) ? CAUSE_TOO_FAST : CAUSE_GAP;
                    end else if (override_en || band == 2'd3) begin
                        state_next = SLOW_CHECK;
                    end else begin
                        state_next = NEXT_CHECK;
                        band_next  = band + 2'd1;
                    end
                end
            end

            // Fast end of the band above, still under preset_fast. A lead
            // there moves the search up without reading the slow end below,
            // because the higher band holds the period nearer its fast preset,
            // where the pump is stronger. Any other reading is kept for the
            // slow-end check below. vctrl is already at the fast preset and
            // only the band changes, so the read takes no preset settling.
            NEXT_CHECK: begin
                if (count == COUNT_BITS'(READ_CYCLES - 1)) begin
                    count_next = '0;
                    if (lead_s && band != 2'd3) begin
                        band_next = band + 2'd1;
                    end else if (lead_s) begin
                        state_next = SLOW_CHECK;
                    end else begin
                        state_next      = SLOW_CHECK;
                        band_next       = band - 2'd1;
                        next_read_next  = 1'b1;
                        next_short_next = fast_short;
                    end
                end
            end

            // slow end of the band, read under preset_slow
            SLOW_CHECK: begin
                if (count == COUNT_BITS'(CHECK_CYCLES - 1)) begin
                    count_next     = '0;
                    next_read_next = 1'b0;
                    if (slow_long) begin
                        state_next = RETURN;
                    end else if (override_en || band == 2'd3 || (next_read && !next_short)) begin
                        restart         = 1'b1;
                        cal_fail_next   = 1'b1;
                        fail_cause_next = (override_en || band == 2'd3) ? CAUSE_TOO_SLOW : CAUSE_GAP;
                    end else if (next_read) begin
                        band_next = band + 2'd1;
                    end else begin
                        state_next = FAST_CHECK;
                        band_next  = band + 2'd1;
                    end
                end
            end

            // Back to the fast preset, which is read once more before
            // release. A reference that moved since the band's fast end was
            // read would otherwise leave the loop on the fast clamp until the
            // time-out.
            RETURN: begin
                if (count == COUNT_BITS'(CHECK_CYCLES - 1)) begin
                    count_next = '0;
                    timer_next = '0;
                    if (fast_short) begin
                        state_next      = SETTLE;
                        cal_fail_next   = 1'b0;
                        fail_cause_next = CAUSE_NONE;
                    end else begin
                        restart = 1'b1;
                    end
                end
            end

            // release, slew and settling, with the dropped flag held clear
            SETTLE: begin
                timer_next = timer + 1'b1;
                if (count == COUNT_BITS'(WAIT_CYCLES - 1)) begin
                    state_next = QUALIFY;
                    count_next = '0;
                end
            end

            QUALIFY: begin
                timer_next = timer + 1'b1;
                if (!held) begin
                    state_next = RECLEAR;
                    count_next = '0;
                end else if (count == COUNT_BITS'(QUALIFY_CYCLES - 1)) begin
                    state_next = LOCKED;
                    count_next = '0;
                    timer_next = '0;
                end
            end

            // clear a dropped flag and let the synchroniser drain
            RECLEAR: begin
                timer_next = timer + 1'b1;
                if (count == COUNT_BITS'(READ_CYCLES - 1)) begin
                    state_next = QUALIFY;
                    count_next = '0;
                end
            end

            // count counts rail samples, timer the quiet ones since the
            // last. A loop pushed into a clamp by the PFD can hover on the
            // rail threshold, so rail flickers there. Only RAIL_QUIET low
            // samples in a row clear the count.
            LOCKED: begin
                if (rail_s) begin
                    count_next = count + 1'b1;
                    timer_next = '0;
                end else begin
                    count_next = (timer >= TIMER_BITS'(RAIL_QUIET - 1)) ? '0 : count;
                    timer_next = (timer >= TIMER_BITS'(RAIL_QUIET - 1)) ? timer : timer + 1'b1;
                end
                if (dropped_s || !lock_s || (rail_s && count == COUNT_BITS'(RAIL_CYCLES - 1))) begin
                    loss_event = 1'b1;
                    count_next = '0;
                    restart    = auto_relock;
                    if (!auto_relock) state_next = LOST;
                end
            end

            LOST: begin
                count_next = '0;
            end

            default: begin
                state_next = IDLE;
                count_next = '0;
            end
        endcase

        // time-out, relock and enable override every state
        if ((state == SETTLE || state == QUALIFY || state == RECLEAR)
            && timer == TIMER_BITS'(TIMEOUT_CYCLES - 1))
            restart = 1'b1;
        if (relock && state != IDLE)
            restart = 1'b1;
        if (restart) begin
            state_next     = FAST_CHECK;
            band_next      = first_band;
            count_next     = '0;
            next_read_next = 1'b0;
        end
        if (!enable) begin
            state_next = IDLE;
            count_next = '0;
        end
    end

    // outputs are decoded from the next state so that they leave through flops
    always_ff @(posedge clk_div or negedge sequencer_rst_n) begin
        if (!sequencer_rst_n) begin
            state       <= IDLE;
            count       <= '0;
            timer       <= '0;
            band        <= 2'd0;
            cal_fail    <= 1'b0;
            fail_cause  <= CAUSE_NONE;
            next_read   <= 1'b0;
            next_short  <= 1'b0;
            preset_fast <= 1'b1;
            preset_slow <= 1'b0;
            clear       <= 1'b1;
            lock_ok     <= 1'b0;
        end else begin
            state       <= state_next;
            count       <= count_next;
            timer       <= timer_next;
            band        <= band_next;
            cal_fail    <= cal_fail_next;
            fail_cause  <= fail_cause_next;
            next_read   <= next_read_next;
            next_short  <= next_short_next;
            preset_fast <= state_next == IDLE || state_next == FAST_CHECK || state_next == NEXT_CHECK
                           || state_next == RETURN;
            preset_slow <= state_next == SLOW_CHECK;
            clear       <= !(state_next == QUALIFY || state_next == LOCKED || state_next == LOST);
            lock_ok     <= state_next == LOCKED;
        end
    end

endmodule
