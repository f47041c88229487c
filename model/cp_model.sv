// ============================================================================
// cp_model.sv  charge pump, loop capacitor, presets, clamps, rail
// ============================================================================

`timescale 1ps/1fs

module cp_model
    import dll_params::*;
#(
    parameter real PRESET_TAU = 18.5e-9,   // divider tap into C_loop: 15 ns at 1.47 pF scaled to 1.82 pF, estimate
    parameter real STEP_MAX   = 0.5e-9,    // longest integration step
    parameter real DV_MAX     = 1.0e-3     // largest vctrl change a step
) (
    input  logic       up,
    input  logic       dn,
    input  logic       lead,                // forced dn, carried at the held current
    input  logic       lag,                 // forced up, carried at the held current
    input  logic [1:0] band,
    input  logic       preset_fast_on,
    input  logic       preset_slow_on,
    input  logic       ck_ref,
    input  logic       ck_fb,
    input  real        vctrl_start,
    output real        vctrl,
    output real        vctrl_slope,
    output real        vctrl_time,
    output logic       rail,
    output int         preset_clashes
);

    // inputs as they stood since the last update
    logic       up_held, dn_held, lead_held, lag_held, fast_held, slow_held;
    logic [1:0] band_held;
    real        v, t_last;
    bit         started = 0;

    // Current into C_loop from the pump switches that are on and the clamp.
    // A switch that the detector turns on alone, for the skew of a pulse
    // pair, carries the held current times the fitted charge ratio; both
    // switches on, in the pair's reset overlap, or a forced one carry the
    // held currents.
    function automatic real net_current(input real vc);
        real i, scale;
        i = clamp_current(vc);
        scale = (up_held != dn_held && !lead_held && !lag_held) ? charge_ratio(band_held, vc) : 1.0;
        if (dn_held) i += dn_current(band_held, vc) * scale;
        if (up_held) i -= up_current(band_held, vc) * scale;
        return i;
    endfunction

    // A held preset blocks both pump switches and pulls vctrl through the
    // level divider, so it replaces the pump for that time.
    function automatic real preset_level();
        return fast_held ? preset_fast : preset_slow;
    endfunction

    task automatic advance(input real now);
        real h, span, k1, vm;
        span = (now - t_last) * 1.0e-12;

        // nothing drives vctrl between pulses inside the clamps
        if (!fast_held && !slow_held && !up_held && !dn_held && clamp_current(v) == 0.0)
            span = 0.0;

        // Midpoint steps of at most DV_MAX, so that a switch that its clamp
        // comparator blocks within a millivolt stops vctrl there.
        while (span > 0.0) begin
            h = (span < STEP_MAX) ? span : STEP_MAX;
            if (fast_held || slow_held)
                v = v + (preset_level() - v) * (1.0 - $exp(-h / PRESET_TAU));
            else begin
                k1 = net_current(v) / c_loop;
                if (k1 * h > DV_MAX)       h = DV_MAX / k1;
                else if (-k1 * h > DV_MAX) h = -DV_MAX / k1;
                vm = v + k1 * h / 2.0;
                v  = v + net_current(vm) / c_loop * h;
            end
            span -= h;
        end
        t_last = now;
    endtask

    task automatic publish();
        vctrl       = v;
        vctrl_time  = t_last;
        vctrl_slope = (fast_held || slow_held) ? (preset_level() - v) / PRESET_TAU
                                                : net_current(v) / c_loop;
        rail        = (v < rail_fast) || (v > rail_slow);
    endtask

    initial begin
        preset_clashes = 0;
        rail           = 1'b0;
        vctrl          = 0.0;
        vctrl_slope    = 0.0;
        vctrl_time     = 0.0;
    end

    always @(up or dn or lead or lag or band or preset_fast_on or preset_slow_on or ck_ref or ck_fb) begin
        if (!started) begin
            v       = vctrl_start;
            t_last  = $realtime;
            started = 1;
        end
        else advance($realtime);

        if (preset_fast_on === 1'b1 && preset_slow_on === 1'b1) preset_clashes++;
        up_held   = up === 1'b1;
        dn_held   = dn === 1'b1;
        lead_held = lead === 1'b1;
        lag_held  = lag === 1'b1;
        fast_held = preset_fast_on === 1'b1;
        slow_held = preset_slow_on === 1'b1 && !fast_held;
        band_held = $isunknown(band) ? 2'd0 : band;
        publish();
    end

endmodule
