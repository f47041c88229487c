// ============================================================================
// tb_logic.sv  self-checking cases of dll_ctrl around the model
// ============================================================================

`timescale 1ps/1fs

module tb_logic;

    import dll_params::*;

    localparam real ERROR_MAX  = 30.0e-12;
    localparam int  LOCK_LIMIT = 1000;      // reference cycles to lock_ok

    // register addresses and CONTROL values
    localparam logic [1:0] CONTROL = 2'd0;
    localparam logic [1:0] STATUS  = 2'd1;
    localparam logic [1:0] STICKY  = 2'd2;
    localparam logic [7:0] RUN        = 8'h11;   // enable, auto_relock
    localparam logic [7:0] RUN_RELOCK = 8'h31;   // and a new calibration
    localparam logic [7:0] MANUAL     = 8'h01;   // enable, auto_relock clear

    logic       ref_clk = 1'b0;
    logic       rst_n   = 1'b0;
    logic [1:0] reg_addr  = 2'd0;
    logic       reg_wr    = 1'b0;
    logic [7:0] reg_wdata = 8'd0;
    logic [7:0] reg_rdata;
    logic       lock_ok, cal_fail;

    dll_model dut (
        .ref_clk(ref_clk), .rst_n(rst_n),
        .reg_addr(reg_addr), .reg_wr(reg_wr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
        .lock_ok(lock_ok), .cal_fail(cal_fail)
    );

    // ------------------------------------------------------------------------
    // Reference
    // ------------------------------------------------------------------------

    // The period and stops take effect at the next rising edge, and a phase
    // jump moves every later edge once.
    real period_ns  = 5.0;
    bit  running    = 1'b1;
    bit  stop_level = 1'b0;
    real jump_ns    = 0.0;
    int  cycles     = 0;

    initial begin
        #1000;
        forever begin
            if (!running) begin
                ref_clk = stop_level;
                wait (running);
            end
            ref_clk = 1'b1;
            cycles++;
            #(period_ns * 500.0);
            ref_clk = 1'b0;
            #(period_ns * 500.0 + jump_ns * 1000.0);
            jump_ns = 0.0;
        end
    end

    task automatic wait_cycles(input int count);
        repeat (count) @(posedge ref_clk);
    endtask

    // ------------------------------------------------------------------------
    // Host port
    // ------------------------------------------------------------------------

    task automatic write_reg(input logic [1:0] address, input logic [7:0] data);
        @(negedge dut.clk_div);
        reg_addr  = address;
        reg_wdata = data;
        reg_wr    = 1'b1;
        @(negedge dut.clk_div);
        reg_wr    = 1'b0;
    endtask

    // CONTROL written and read back, where relock reads 0
    task automatic write_control(input logic [7:0] data);
        logic [7:0] back;
        write_reg(CONTROL, data);
        read(CONTROL, back);
        expect_true(back === (data & 8'h1f),
                    $sformatf("CONTROL reads %h after writing %h", back, data));
    endtask

    task automatic read(input logic [1:0] address, output logic [7:0] data);
        reg_addr = address;
        #1;
        data = reg_rdata;
    endtask

    // ------------------------------------------------------------------------
    // Verdict
    // ------------------------------------------------------------------------

    string case_name;
    string first_miss = "";
    int    misses     = 0;

    task automatic expect_true(input bit ok, input string what);
        if (!ok) begin
            misses++;
            $display("  miss: %s", what);
            if (first_miss == "") first_miss = what;
        end
    endtask

    // cases that prove the model's own assertions expect them to fire
    bit expect_error_flag = 1'b0;
    bit expect_false_flag = 1'b0;

    task automatic finish_case();
        if (expect_error_flag)
            expect_true(dut.lock_ok_errors > 0, "no lock_ok assertion on a loop outside 30 ps");
        else
            expect_true(dut.lock_ok_errors == 0,
                        $sformatf("lock_ok with |D - T| over 30 ps (%0d times)", dut.lock_ok_errors));
        if (expect_false_flag)
            expect_true(dut.false_locks > 0, "no false-lock assertion on a three-period lock");
        else
            expect_true(dut.false_locks == 0, $sformatf("%0d false locks", dut.false_locks));
        expect_true(dut.range_exits == 0,
                    $sformatf("vctrl left the fitted range %0d times", dut.range_exits));
        expect_true(dut.preset_clashes == 0, "both presets high");
        if (misses == 0) $display("CASE %s PASS", case_name);
        else             $display("CASE %s FAIL: %s", case_name, first_miss);
        $finish;
    endtask

    // ------------------------------------------------------------------------
    // Loop helpers
    // ------------------------------------------------------------------------

    function automatic real error_ps();
        return (dut.delay - dut.period) * 1.0e12;
    endfunction

    function automatic real magnitude(input real x);
        return (x < 0.0) ? -x : x;
    endfunction

    function automatic bit band_holds(input int b, input real period_s);
        return line_delay(b, preset_fast) <= period_s && period_s <= line_delay(b, preset_slow);
    endfunction

    function automatic bit fast_end_leads(input int b, input real period_s);
        return line_delay(b, preset_fast) < 0.8 * period_s;
    endfunction

    // lowest band whose preset ends hold the period, 4 if none
    function automatic int lowest_band(input real period_s);
        for (int b = 0; b < BANDS; b++)
            if (band_holds(b, period_s)) return b;
        return 4;
    endfunction

    // the lowest band, or each band above it that holds the period and
    // whose fast end reads lead
    function automatic int expected_band(input real period_s);
        int b;
        b = lowest_band(period_s);
        while (b + 1 < BANDS && band_holds(b + 1, period_s) && fast_end_leads(b + 1, period_s)) b++;
        return b;
    endfunction

    task automatic start(input real mhz);
        period_ns = 1000.0 / mhz;
        rst_n     = 1'b0;
        wait_cycles(8);
        rst_n     = 1'b1;
    endtask

    // the register block leaves reset two clk_div edges after rst_n
    task automatic start_and_write(input real mhz, input logic [7:0] control);
        start(mhz);
        wait_cycles(12);
        write_control(control);
    endtask

    // lock_ok must first fall after a relock written while locked
    task automatic relock_and_expect(input logic [7:0] control, input string what);
        int taken;
        write_control(control);
        if (lock_ok === 1'b1) wait_unlock(40, taken);
        expect_lock(what);
    endtask

    // cycles from now to lock_ok, or -1 after limit cycles
    task automatic wait_lock(input int limit, output int taken);
        int start_cycle;
        start_cycle = cycles;
        taken = -1;
        while (cycles - start_cycle < limit) begin
            @(posedge ref_clk);
            if (lock_ok === 1'b1) begin
                taken = cycles - start_cycle;
                break;
            end
        end
    endtask

    task automatic wait_unlock(input int limit, output int taken);
        int start_cycle;
        start_cycle = cycles;
        taken = -1;
        while (cycles - start_cycle < limit) begin
            @(posedge ref_clk);
            if (lock_ok !== 1'b1) begin
                taken = cycles - start_cycle;
                break;
            end
        end
    endtask

    task automatic wait_cal_fail(input int limit, output int taken);
        int start_cycle;
        start_cycle = cycles;
        taken = -1;
        while (cycles - start_cycle < limit) begin
            @(posedge ref_clk);
            if (cal_fail === 1'b1) begin
                taken = cycles - start_cycle;
                break;
            end
        end
    endtask

    // lock_ok within LOCK_LIMIT, in the expected band, held and settled
    task automatic expect_lock(input string what);
        int taken, band_now, band_want;
        logic [7:0] status;
        wait_lock(LOCK_LIMIT, taken);
        expect_true(taken >= 0, $sformatf("%s: no lock_ok within %0d cycles", what, LOCK_LIMIT));
        if (taken < 0) return;
        $display("  %s: lock_ok after %0d cycles", what, taken);
        wait_cycles(100);
        read(STATUS, status);
        band_now  = status[2:1];
        band_want = expected_band(dut.period);
        expect_true(lock_ok === 1'b1, $sformatf("%s: lock_ok fell again", what));
        expect_true(cal_fail === 1'b0, $sformatf("%s: cal_fail high in lock", what));
        expect_true(band_now == band_want,
                    $sformatf("%s: band %0d, expected %0d", what, band_now, band_want));
        expect_true(magnitude(error_ps()) <= ERROR_MAX * 1.0e12,
                    $sformatf("%s: D - T = %0.1f ps", what, error_ps()));
        $display("  %s: band %0d, D - T = %0.2f ps", what, band_now, error_ps());
    endtask

    task automatic expect_cal_fail(input logic [1:0] cause, input string what);
        int taken;
        logic [7:0] status;
        wait_cal_fail(LOCK_LIMIT, taken);
        expect_true(taken >= 0, $sformatf("%s: no cal_fail within %0d cycles", what, LOCK_LIMIT));
        read(STATUS, status);
        expect_true(status[4] === 1'b1, $sformatf("%s: STATUS.cal_fail low", what));
        expect_true(status[6:5] === cause,
                    $sformatf("%s: fail_cause %0d, expected %0d", what, status[6:5], cause));
        expect_true(lock_ok === 1'b0, $sformatf("%s: lock_ok high", what));
        $display("  %s: cal_fail after %0d cycles, cause %0d", what, taken, status[6:5]);
    endtask

    // lock_ok must stay low for a number of cycles
    task automatic expect_no_lock(input int count, input string what);
        int highs = 0;
        repeat (count) begin
            @(posedge ref_clk);
            if (lock_ok !== 1'b0) highs++;
        end
        expect_true(highs == 0, $sformatf("%s: lock_ok high for %0d cycles", what, highs));
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    // Start in band start_band (under override, at the same reference), then
    // clear the override and calibrate.
    task automatic lock_from_band(input real mhz, input int start_band);
        logic [7:0] status;
        start(mhz);
        if (start_band == 0) begin
            expect_lock("from reset");
            return;
        end
        wait_cycles(12);
        write_control(RUN_RELOCK | 8'h02 | (start_band << 2));
        wait_cycles(300);
        read(STATUS, status);
        expect_true(status[2:1] == start_band,
                    $sformatf("override left band %0d, expected %0d", status[2:1], start_band));
        relock_and_expect(RUN_RELOCK, "after relock");
    endtask

    // Band 0 holds the period and band 1's fast end lies at ratio T, so
    // band 1 must be taken below 0.8 T and band 0 kept inside the window.
    task automatic band_above(input real ratio);
        real period_s;
        int  want;
        period_s = line_delay(1, preset_fast) / ratio;
        want     = (ratio < 0.8) ? 1 : 0;
        expect_true(lowest_band(period_s) == 0 && band_holds(1, period_s),
                    "bands 0 and 1 do not both hold the period");
        expect_true(expected_band(period_s) == want,
                    $sformatf("band %0d expected by the bench, %0d by the case", expected_band(period_s), want));
        start(1.0e-6 / period_s);
        expect_lock($sformatf("band 1's fast end at %0.2f T", ratio));
        expect_true(dut.band == want, $sformatf("locked in band %0d, %0d expected", dut.band, want));
    endtask

    // calibration at 50 MHz fails through its restarts, then 150 MHz locks
    task automatic cal_fail_restart();
        int restarts = 0, highs = 0, cal_lows = 0;
        logic [1:0] band_last;
        start(50.0);
        expect_cal_fail(2'd2, "50 MHz");
        band_last = dut.band;
        repeat (2000) begin
            @(posedge ref_clk);
            if (dut.band != 2'd3 && band_last == 2'd3) restarts++;
            band_last = dut.band;
            if (lock_ok !== 1'b0) highs++;
            if (cal_fail !== 1'b1) cal_lows++;
        end
        $display("  50 MHz: %0d restarts in 2000 cycles", restarts);
        expect_true(restarts >= 2, $sformatf("%0d restarts of the search, 2 expected", restarts));
        expect_true(highs == 0, "lock_ok high at 50 MHz");
        expect_true(cal_lows == 0, "cal_fail fell at 50 MHz");
        period_ns = 1000.0 / 150.0;
        expect_lock("step to 150 MHz");
    endtask

    // 90 and 220 MHz may lock or fail, never lock falsely
    task automatic edge_frequency(input real mhz);
        start(mhz);
        wait_cycles(3000);
        if (lock_ok === 1'b1) begin
            expect_true(magnitude(error_ps()) <= ERROR_MAX * 1.0e12,
                        $sformatf("locked with D - T = %0.1f ps", error_ps()));
            $display("  %0.0f MHz: locked in band %0d, D - T = %0.2f ps", mhz, dut.band, error_ps());
        end
        else begin
            expect_true(cal_fail === 1'b1, "neither lock_ok nor cal_fail after 3000 cycles");
            $display("  %0.0f MHz: cal_fail", mhz);
        end
    endtask

    task automatic step_locked(input real from_mhz, input real to_mhz);
        int taken;
        logic [7:0] sticky;
        start(from_mhz);
        expect_lock($sformatf("%0.0f MHz", from_mhz));
        period_ns = 1000.0 / to_mhz;
        wait_unlock(200, taken);
        expect_true(taken >= 0, "lock_ok held through the step");
        expect_lock($sformatf("step to %0.0f MHz", to_mhz));
        read(STICKY, sticky);
        expect_true(sticky[0] === 1'b1, "STICKY.loss_of_lock not set");
    endtask

    task automatic step_searching();
        start(200.0);
        wait_cycles(40);
        expect_true(lock_ok === 1'b0 && dut.ctrl.searching === 1'b1, "not searching at the step");
        period_ns = 10.0;
        expect_lock("step to 100 MHz during the search");
    endtask

    task automatic ref_stop(input bit when_locked, input bit level);
        logic [7:0] sticky;
        start(200.0);
        if (when_locked) expect_lock("200 MHz");
        else wait_cycles(40);
        stop_level = level;
        running    = 1'b0;
        #2000000;
        expect_true(dut.ref_lost === 1'b1, "ref_lost low after 2 us without a reference");
        expect_true(lock_ok === 1'b0, "lock_ok high with the reference stopped");

        // the host port runs on clk_div, so STICKY is read once it is back
        running = 1'b1;
        expect_lock("reference back");
        read(STICKY, sticky);
        expect_true(sticky[1] === 1'b1, "STICKY.ref_lost_seen not set after the stop");
        write_reg(STICKY, 8'h02);
        read(STICKY, sticky);
        expect_true(sticky[1] === 1'b0, "STICKY.ref_lost_seen not cleared by writing 1");
    endtask

    // A phase jump of -0.3 T makes the detector read lag once, so lock drops.
    task automatic drop(input bit auto_relock);
        int taken;
        logic [7:0] sticky, status;
        logic [1:0] band_locked;
        if (auto_relock) start(200.0);
        else             start_and_write(200.0, MANUAL);
        expect_lock("200 MHz");
        band_locked = dut.band;
        jump_ns = -0.3 * period_ns;
        wait_unlock(100, taken);
        expect_true(taken >= 0, "lock_ok held through the phase jump");
        read(STICKY, sticky);
        expect_true(sticky[0] === 1'b1, "STICKY.loss_of_lock not set");
        if (auto_relock) begin
            expect_lock("relock");
            read(STICKY, sticky);
            expect_true(sticky[0] === 1'b1, "STICKY.loss_of_lock cleared by the relock");
            write_reg(STICKY, 8'h01);
            read(STICKY, sticky);
            expect_true(sticky[0] === 1'b0, "STICKY.loss_of_lock not cleared by writing 1");
            return;
        end
        expect_no_lock(LOCK_LIMIT, "auto_relock clear");
        read(STATUS, status);
        expect_true(status[3] === 1'b0, "searching with auto_relock clear");
        expect_true(dut.band == band_locked, "band moved with auto_relock clear");
        relock_and_expect(MANUAL | 8'h20, "relock written");
    endtask

    // A search at 99 % of band 0's slow end takes band 1, whose fast end
    // reads lead there, so the loop is locked in band 0 with band 1's fast
    // end inside the window and then drifts to 99 % of band 0's slow end.
    task automatic drift_to_slow_end(input bit manual);
        int taken;
        real start_ns;
        start_ns = line_delay(1, preset_fast) * 1.0e9 / 0.85;
        expect_true(expected_band(start_ns * 1.0e-9) == 0 && lowest_band(0.99 * line_delay(0, preset_slow)) == 0,
                    "band 0 not taken at the start of the drift");
        if (manual) start_and_write(1000.0 / start_ns, MANUAL);
        else        start(1000.0 / start_ns);
        expect_lock("band 1's fast end at 0.85 T");
        period_ns = 0.99 * line_delay(0, preset_slow) * 1.0e9;
        wait_unlock(300, taken);
        expect_true(taken < 0, "lock_ok fell in the drift to 99 % of band 0's slow end");
        expect_true(dut.band == 2'd0, $sformatf("band %0d after the drift, 0 expected", dut.band));
        expect_true(magnitude(error_ps()) <= ERROR_MAX * 1.0e12,
                    $sformatf("D - T = %0.1f ps after the drift", error_ps()));
    endtask

    // locked 1 % inside band 0's slow end, then 3 % slower (held), then 20 %
    // slower, past the slow clamp, where rail must end the lock
    task automatic rail_held(input bit auto_relock);
        int taken, rail_run;
        logic [7:0] sticky;
        drift_to_slow_end(!auto_relock);
        period_ns = period_ns * 1.03;
        wait_unlock(300, taken);
        expect_true(taken < 0, "lock_ok fell 3 % slower, inside the clamp");
        period_ns = period_ns * 1.2 / 1.03;
        rail_run = 0;
        repeat (200) begin
            @(posedge ref_clk);
            if (lock_ok !== 1'b1) break;
            rail_run = (dut.rail === 1'b1) ? rail_run + 1 : 0;
        end
        $display("  on the clamp: lock_ok fell after %0d cycles of rail", rail_run);
        expect_true(lock_ok === 1'b0, "lock_ok held with the loop on the clamp");
        expect_true(rail_run >= 16 && rail_run <= 32,
                    $sformatf("rail held %0d cycles at the loss, 16 to 32 expected", rail_run));
        read(STICKY, sticky);
        expect_true(sticky[0] === 1'b1, "STICKY.loss_of_lock not set");
        if (auto_relock) expect_lock("relock past the clamp");
        else             expect_no_lock(LOCK_LIMIT, "rail with auto_relock clear");
    endtask

    // A loop that the PFD pushes onto a clamp can hover on the rail
    // threshold, because cp_sb blocks the switch and raises rail from one
    // comparator. Rail is forced high two divided cycles in three, never
    // four in a row, and lock_ok must still fall.
    task automatic rail_flicker();
        int phase = 0, forced = 0;
        logic [7:0] sticky;
        start(150.0);
        expect_lock("150 MHz");
        repeat (60) begin
            @(negedge dut.clk_div);
            if (lock_ok !== 1'b1) break;
            if (phase == 2) force dut.ctrl.rail = 1'b0;
            else            force dut.ctrl.rail = 1'b1;
            phase = (phase + 1) % 3;
            forced++;
        end
        release dut.ctrl.rail;
        $display("  lock_ok fell after %0d divided cycles of flickering rail", forced);
        expect_true(lock_ok === 1'b0, "lock_ok held with rail flickering on the clamp");
        read(STICKY, sticky);
        expect_true(sticky[0] === 1'b1, "STICKY.loss_of_lock not set");
    endtask

    // Three short rail pulses while locked, each under four divided cycles,
    // must not add up to a loss of lock.
    task automatic rail_glitches();
        int taken, run, longest = 0, losses = 0;
        real locked_ns;
        logic [7:0] sticky;
        drift_to_slow_end(1'b0);
        locked_ns = period_ns;
        repeat (3) begin
            period_ns = 1.15 * locked_ns;
            taken = 0;
            while (dut.rail !== 1'b1 && taken < 200) begin
                @(posedge ref_clk);
                taken++;
            end
            wait_cycles(6);
            period_ns = locked_ns;
            run = 6;
            while (dut.rail === 1'b1 && run < 200) begin
                @(posedge ref_clk);
                run++;
            end
            if (run > longest) longest = run;
            wait_cycles(100);
            if (lock_ok !== 1'b1) losses++;
        end
        $display("  longest rail pulse %0d cycles", longest);
        expect_true(taken < 200, "no rail with the reference 15 % slower");
        expect_true(longest < 16, $sformatf("rail pulse of %0d cycles, under 16 needed", longest));
        expect_true(losses == 0, "lock_ok fell on short rail pulses");
        read(STICKY, sticky);
        expect_true(sticky[0] === 1'b0, "STICKY.loss_of_lock set by short rail pulses");
    endtask

    // A step from 50 to 150 MHz during band 3's slow-end check passes band 3
    // on mixed readings. Its fast end, read again before release, is long
    // (1.32 T), so band 3 must never be released.
    task automatic rail_at_release();
        int taken, step_cycle, highs = 0, released = 0;
        start(50.0);
        taken = 0;
        while (!(dut.band == 2'd3 && dut.preset_slow_on === 1'b1) && taken < 2000) begin
            @(posedge ref_clk);
            taken++;
        end
        expect_true(taken < 2000, "no slow-end check of band 3 at 50 MHz");
        period_ns  = 1000.0 / 150.0;
        step_cycle = cycles;
        while (cycles - step_cycle < LOCK_LIMIT && !(lock_ok === 1'b1 && dut.band != 2'd3)) begin
            @(posedge ref_clk);
            if (lock_ok === 1'b1 && dut.band == 2'd3) highs++;
            if (dut.band == 2'd3 && dut.preset_fast_on === 1'b0 && dut.preset_slow_on === 1'b0) released++;
        end
        $display("  band 3 passed on mixed readings; lock_ok after %0d cycles in band %0d",
                 cycles - step_cycle, dut.band);
        expect_true(released == 0, $sformatf("band 3 released for %0d cycles", released));
        expect_true(highs == 0, $sformatf("lock_ok high for %0d cycles on the clamp", highs));
        expect_true(lock_ok === 1'b1, "no lock_ok within 1000 cycles of the step");
        expect_lock("after the restart");
    endtask

    // A loop released onto a clamp holds lock with rail high. Rail is forced
    // high from the release on, where lock_ok must never rise and the
    // time-out must start a new calibration.
    task automatic rail_at_qualify();
        int taken = 0, highs = 0;
        start(150.0);
        while (!(dut.ctrl.state == dut.ctrl.SETTLE) && taken < LOCK_LIMIT) begin
            @(posedge ref_clk);
            taken++;
        end
        expect_true(taken < LOCK_LIMIT, "no release at 150 MHz");
        force dut.ctrl.rail = 1'b1;
        taken = 0;
        while (dut.preset_fast_on !== 1'b1 && taken < 400) begin
            @(posedge ref_clk);
            taken++;
            if (lock_ok !== 1'b0) highs++;
        end
        release dut.ctrl.rail;
        $display("  rail held from the release: new calibration after %0d cycles", taken);
        expect_true(highs == 0, $sformatf("lock_ok high for %0d cycles with rail high", highs));
        expect_true(taken >= 4 * 60 && taken < 400,
                    $sformatf("new calibration %0d cycles after the release, the time-out expected", taken));
        expect_lock("rail released");
    endtask

    // release, settling and qualification: 5 + 20 + 8 divided cycles from the
    // fall of preset_fast to lock_ok
    task automatic settle_count();
        int release_cycle = -1, lock_cycle = -1;
        logic fast_before;
        start(200.0);
        fast_before = dut.preset_fast_on;
        while (lock_cycle < 0 && cycles < 2000) begin
            @(posedge ref_clk);
            if (dut.preset_fast_on === 1'b0 && fast_before === 1'b1) release_cycle = cycles;
            fast_before = dut.preset_fast_on;
            if (lock_ok === 1'b1) lock_cycle = cycles;
        end
        $display("  lock_ok %0d cycles after the release, %0d expected",
                 lock_cycle - release_cycle, 4 * (5 + 20 + 8));
        expect_true(release_cycle >= 0 && lock_cycle >= 0, "no release or no lock_ok");
        expect_true(lock_cycle - release_cycle >= 4 * (5 + 20 + 8) &&
                    lock_cycle - release_cycle <= 4 * (5 + 20 + 8) + 8,
                    $sformatf("lock_ok %0d cycles after the release, 132 to 140 expected",
                              lock_cycle - release_cycle));
    endtask

    task automatic override(input int band, input bit right);
        logic [7:0] status;
        start_and_write(200.0, RUN_RELOCK | 8'h02 | (band << 2));
        if (right) begin
            int taken;
            wait_lock(LOCK_LIMIT, taken);
            expect_true(taken >= 0, "no lock_ok in the overridden band");
            wait_cycles(100);
            read(STATUS, status);
            expect_true(status[2:1] == band, $sformatf("band %0d under override %0d", status[2:1], band));
            expect_true(magnitude(error_ps()) <= ERROR_MAX * 1.0e12,
                        $sformatf("D - T = %0.1f ps", error_ps()));
            $display("  override %0d: lock_ok after %0d cycles, D - T = %0.2f ps", band, taken, error_ps());
        end
        else begin
            expect_cal_fail(2'd3, "wrong override");
            expect_no_lock(LOCK_LIMIT, "wrong override");
            read(STATUS, status);
            expect_true(status[2:1] == band, "band left the override");
            relock_and_expect(RUN_RELOCK, "override cleared");
        end
    endtask

    task automatic reset_mid_calibration();
        logic [7:0] control, status;
        start_and_write(200.0, MANUAL);
        wait_cycles(16);
        expect_true(dut.ctrl.searching === 1'b1, "not searching at the reset");
        rst_n = 1'b0;
        wait_cycles(4);
        read(CONTROL, control);
        read(STATUS, status);
        expect_true(control === RUN, $sformatf("CONTROL %h in reset, %h expected", control, RUN));
        expect_true(status === 8'h00, $sformatf("STATUS %h in reset", status));
        expect_true(dut.preset_fast_on === 1'b1 && dut.preset_slow_on === 1'b0,
                    "presets in reset");
        expect_true(dut.clear === 1'b1, "clear low in reset");
        expect_true(^{lock_ok, cal_fail, dut.band} !== 1'bx,
                    $sformatf("unknown output in reset: lock_ok %b cal_fail %b band %b",
                              lock_ok, cal_fail, dut.band));
        wait_cycles(4);
        rst_n = 1'b1;
        expect_lock("after reset");
    endtask

    // A pump with dn current k times up settles at D - T = (k - 1) pfd_reset.
    task automatic static_offset(input real expected_ps);
        int taken;
        start(200.0);
        expect_error_flag = expected_ps > ERROR_MAX * 1.0e12;
        wait_lock(LOCK_LIMIT, taken);
        expect_true(taken >= 0, "no lock_ok");
        wait_cycles(300);
        $display("  D - T = %0.2f ps, %0.1f ps expected", error_ps(), expected_ps);
        expect_true(magnitude(error_ps() - expected_ps) <= 2.0,
                    $sformatf("D - T = %0.2f ps, %0.1f ps expected", error_ps(), expected_ps));
    endtask

    // band 3 forced past 2.67 T locks on three periods, which the model flags
    task automatic three_periods();
        int taken;
        start_and_write(100.0, RUN_RELOCK | 8'h02 | (3 << 2));
        expect_false_flag = 1'b1;
        expect_error_flag = 1'b1;
        wait_lock(LOCK_LIMIT, taken);
        wait_cycles(200);
        $display("  override 3: D = %0.3f T, lock %b, lock_ok %b", dut.delay / dut.period,
                 dut.lock, lock_ok);
        expect_true(magnitude(dut.delay / dut.period - 3.0) < 0.01, "line not at three periods");
    endtask

    // Lock never holds, so every release ends in the time-out and a new
    // calibration: slow check, return and its fast-end read, 64 cycles of
    // time-out, the fast check of band 0 and the read of band 1's fast end,
    // 88 divided cycles from one slow preset to the next.
    task automatic timeout_restart();
        int rises = 0, last_rise = -1, interval = -1, highs = 0;
        logic slow_before;
        start(200.0);
        slow_before = dut.preset_slow_on;
        repeat (2000) begin
            @(posedge ref_clk);
            if (dut.preset_slow_on === 1'b1 && slow_before !== 1'b1) begin
                if (last_rise >= 0) interval = cycles - last_rise;
                last_rise = cycles;
                rises++;
            end
            slow_before = dut.preset_slow_on;
            if (lock_ok !== 1'b0) highs++;
        end
        $display("  %0d calibrations in 2000 cycles, %0d cycles apart", rises, interval);
        expect_true(highs == 0, "lock_ok high on a loop that never holds lock");
        expect_true(cal_fail === 1'b0, "cal_fail on a band that holds the period");
        expect_true(rises >= 5, $sformatf("%0d calibrations, 5 expected", rises));
        expect_true(interval >= 4 * 88 - 4 && interval <= 4 * 88 + 4,
                    $sformatf("calibrations %0d cycles apart, 352 expected", interval));
    endtask

    // enable cleared while locked parks the loop at the fast preset
    task automatic disable_enable();
        int taken;
        logic [7:0] status;
        start(200.0);
        expect_lock("200 MHz");
        write_control(8'h10);
        wait_unlock(20, taken);
        expect_true(taken >= 0, "lock_ok held with enable clear");
        wait_cycles(100);
        read(STATUS, status);
        expect_true(status === 8'h00, $sformatf("STATUS %h with enable clear", status));
        expect_true(dut.preset_fast_on === 1'b1, "preset_fast off with enable clear");
        write_control(RUN);
        expect_lock("enabled again");
    endtask

    // ------------------------------------------------------------------------
    // Dispatch
    // ------------------------------------------------------------------------

    initial begin
        if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no case, give +case=NAME");
        #1;
        // Icarus cannot take strings as case items
        if      (case_name == "lock_100_band0")     lock_from_band(100.0, 0);
        else if (case_name == "lock_100_band1")     lock_from_band(100.0, 1);
        else if (case_name == "lock_100_band2")     lock_from_band(100.0, 2);
        else if (case_name == "lock_100_band3")     lock_from_band(100.0, 3);
        else if (case_name == "lock_150_band0")     lock_from_band(150.0, 0);
        else if (case_name == "lock_150_band1")     lock_from_band(150.0, 1);
        else if (case_name == "lock_150_band2")     lock_from_band(150.0, 2);
        else if (case_name == "lock_150_band3")     lock_from_band(150.0, 3);
        else if (case_name == "lock_200_band0")     lock_from_band(200.0, 0);
        else if (case_name == "lock_200_band1")     lock_from_band(200.0, 1);
        else if (case_name == "lock_200_band2")     lock_from_band(200.0, 2);
        else if (case_name == "lock_200_band3")     lock_from_band(200.0, 3);
        else if (case_name == "band_above_lead")    band_above(0.78);
        else if (case_name == "band_above_window")  band_above(0.82);
        else if (case_name == "cal_fail_too_slow")  begin start(50.0);  expect_cal_fail(2'd2, "50 MHz");  end
        else if (case_name == "cal_fail_too_fast")  begin start(200.0); expect_cal_fail(2'd1, "200 MHz"); end
        else if (case_name == "cal_fail_gap")       begin start(150.0); expect_cal_fail(2'd3, "150 MHz"); end
        else if (case_name == "cal_fail_restart")   cal_fail_restart();
        else if (case_name == "edge_90")            edge_frequency(90.0);
        else if (case_name == "edge_220")           edge_frequency(220.0);
        else if (case_name == "step_200_100")       step_locked(200.0, 100.0);
        else if (case_name == "step_100_200")       step_locked(100.0, 200.0);
        else if (case_name == "step_140_200")       step_locked(140.0, 200.0);
        else if (case_name == "step_searching")     step_searching();
        else if (case_name == "stop_locked_high")   ref_stop(1'b1, 1'b1);
        else if (case_name == "stop_search_low")    ref_stop(1'b0, 1'b0);
        else if (case_name == "drop_auto_relock")   drop(1'b1);
        else if (case_name == "drop_no_relock")     drop(1'b0);
        else if (case_name == "rail_held")          rail_held(1'b1);
        else if (case_name == "rail_held_manual")   rail_held(1'b0);
        else if (case_name == "rail_glitches")      rail_glitches();
        else if (case_name == "rail_flicker")       rail_flicker();
        else if (case_name == "rail_at_release")    rail_at_release();
        else if (case_name == "rail_at_qualify")    rail_at_qualify();
        else if (case_name == "settle_count")       settle_count();
        else if (case_name == "override_right")     override(1, 1'b1);
        else if (case_name == "override_wrong")     override(3, 1'b0);
        else if (case_name == "reset_mid_cal")      reset_mid_calibration();
        else if (case_name == "offset_15ps")        static_offset(15.0);
        else if (case_name == "offset_45ps")        static_offset(45.0);
        else if (case_name == "three_periods")      three_periods();
        else if (case_name == "timeout_restart")    timeout_restart();
        else if (case_name == "disable_enable")     disable_enable();
        else $fatal(1, "unknown case %s", case_name);
        finish_case();
    end

    // simulated-time limit, far beyond the longest case
    initial begin
        #100000000;
        $display("CASE %s FAIL: simulated-time limit of 100 us reached", case_name);
        $finish;
    end

endmodule
