// ============================================================================
// dll_model.sv  real-number DLL around the control logic
// ============================================================================

`timescale 1ps/1fs

module dll_model
    import dll_params::*;
#(
    parameter real ERROR_MAX     = 30.0e-12,   // |D - T| allowed while lock_ok is high
    parameter int  STEADY_CYCLES = 64          // reference cycles at one period before it is judged
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic [1:0] reg_addr,
    input  logic       reg_wr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,
    output logic       lock_ok,
    output logic       cal_fail
);

    // ------------------------------------------------------------------------
    // Parameters and start state
    // ------------------------------------------------------------------------

    string params_file, trace_file;
    real   vctrl_start;
    int    trace_fd = 0;

    initial begin
        if (!$value$plusargs("params=%s", params_file))
            $fatal(1, "no parameter file, give +params=FILE");
        load(params_file);
        if (!$value$plusargs("vctrl0=%f", vctrl_start)) vctrl_start = preset_fast;
        if ($value$plusargs("trace=%s", trace_file)) begin
            trace_fd = $fopen(trace_file, "w");
            if (trace_fd == 0) $fatal(1, "cannot write trace file '%s'", trace_file);
            $fdisplay(trace_fd, "# time_s period_s delay_s vctrl_v band lead lag lock early rail lock_ok cal_fail");
        end
    end

    // ------------------------------------------------------------------------
    // Blocks
    // ------------------------------------------------------------------------

    logic [16:0] tap;
    logic [1:0]  band;
    logic        up, dn, lead, lag, lock, early, dropped, rail, clear;
    logic        preset_fast_on, preset_slow_on, clk_div, ref_lost;
    real         vctrl, vctrl_slope, vctrl_time, delay;
    int          range_exits, preset_clashes;

    wire ck0  = tap[0];
    wire ck16 = tap[16];

    vcdl_model line (
        .ck_in(ref_clk), .vctrl(vctrl), .vctrl_slope(vctrl_slope), .vctrl_time(vctrl_time),
        .band(band), .tap(tap), .delay(delay), .range_exits(range_exits)
    );

    pfd_model pfd (
        .ckref(ck0), .ckfb(ck16), .lead(lead), .lag(lag), .lock(lock), .up(up), .dn(dn)
    );

    cp_model pump (
        .up(up), .dn(dn), .lead(lead), .lag(lag), .band(band),
        .preset_fast_on(preset_fast_on), .preset_slow_on(preset_slow_on),
        .ck_ref(ref_clk), .ck_fb(ck16), .vctrl_start(vctrl_start),
        .vctrl(vctrl), .vctrl_slope(vctrl_slope), .vctrl_time(vctrl_time),
        .rail(rail), .preset_clashes(preset_clashes)
    );

    lock_det_model detector (
        .ck0(ck0), .ph2(tap[2]), .ph6(tap[6]), .ph10(tap[10]), .ck16(ck16), .clear(clear),
        .lead(lead), .lag(lag), .lock(lock), .early(early), .dropped(dropped)
    );

    div4_model divider (.ckref(ref_clk), .clk_div(clk_div));

    ref_mon_model monitor (.clk_div(clk_div), .ref_lost(ref_lost));

    dll_ctrl ctrl (
        .clk_div(clk_div), .rst_n(rst_n), .ref_lost(ref_lost),
        .lead(lead), .lag(lag), .lock(lock), .early(early), .dropped(dropped), .rail(rail),
        .clear(clear), .band(band), .preset_fast(preset_fast_on), .preset_slow(preset_slow_on),
        .reg_addr(reg_addr), .reg_wr(reg_wr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
        .lock_ok(lock_ok), .cal_fail(cal_fail)
    );

    function automatic real magnitude(input real x);
        return (x < 0.0) ? -x : x;
    endfunction

    // ------------------------------------------------------------------------
    // Reference period
    // ------------------------------------------------------------------------

    real period = 0.0;
    real last_rise = -1.0;
    int  steady = 0;

    always @(posedge ref_clk) begin
        if (last_rise >= 0.0) begin
            if (magnitude(($realtime - last_rise) * 1.0e-12 - period) > 1.0e-12) steady = 0;
            else steady++;
            period = ($realtime - last_rise) * 1.0e-12;
        end
        last_rise = $realtime;
    end

    // ------------------------------------------------------------------------
    // Assertions
    // ------------------------------------------------------------------------

    int lock_ok_errors = 0;
    int false_locks    = 0;
    int false_run      = 0;
    real worst_error   = 0.0;

    // lock_ok only with the line within ERROR_MAX of one period, once the
    // reference has held its period long enough for the logic to react
    always @(posedge ck0) begin
        if (lock_ok === 1'b1 && steady >= STEADY_CYCLES) begin
            if (magnitude(delay - period) > worst_error) worst_error = magnitude(delay - period);
            if (magnitude(delay - period) > ERROR_MAX) begin
                if (lock_ok_errors == 0)
                    $display("ERROR %0t ps: lock_ok with D - T = %0.1f ps (D %0.1f ps, T %0.1f ps)",
                             $realtime, (delay - period) * 1.0e12, delay * 1.0e12, period * 1.0e12);
                lock_ok_errors++;
            end
        end
    end

    // Lock with D near two or more periods is a false lock. The detector's
    // two-cycle pipeline can show lock for two edges after a reference step,
    // so three in a row are needed.
    always @(posedge ck0) begin
        if (lock === 1'b1 && period > 0.0 && delay > 1.5 * period) begin
            false_run++;
            if (false_run == 3) begin
                $display("ERROR %0t ps: false lock at D = %0.2f T", $realtime, delay / period);
                false_locks++;
            end
        end
        else false_run = 0;
    end

    // ------------------------------------------------------------------------
    // Trace, one line a ck0 rise
    // ------------------------------------------------------------------------

    always @(posedge ck0) if (trace_fd != 0)
        $fdisplay(trace_fd, "%0.6e %0.6e %0.6e %0.5f %0d %b %b %b %b %b %b %b",
                  $realtime * 1.0e-12, period, delay, vctrl + vctrl_slope * ($realtime - vctrl_time) * 1.0e-12,
                  band, lead, lag, lock, early, rail, lock_ok, cal_fail);

endmodule
