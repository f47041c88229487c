// ============================================================================
// dll_params.sv  model parameter file and its curves
// ============================================================================

`timescale 1ps/1fs

package dll_params;

    localparam int BANDS  = 4;
    localparam int POINTS = 64;

    // scalars
    real vdd;
    real c_loop;
    real preset_fast;
    real preset_slow;
    real rail_fast;
    real rail_slow;
    real pfd_reset;
    real ref_delay;

    // curves, one row of POINTS a band, vctrl ascending
    real line_v  [0:BANDS*POINTS-1];
    real line_d  [0:BANDS*POINTS-1];
    int  line_n  [0:BANDS-1];
    real pump_v  [0:BANDS*POINTS-1];
    real pump_up [0:BANDS*POINTS-1];
    real pump_dn [0:BANDS*POINTS-1];
    int  pump_n  [0:BANDS-1];
    real charge_v [0:BANDS*POINTS-1];   // charge per unit of skew of a detector
    real charge_r [0:BANDS*POINTS-1];   // pulse, over the held pump current
    int  charge_n [0:BANDS-1];
    real clamp_v [0:POINTS-1];
    real clamp_i [0:POINTS-1];
    int  clamp_n;

    // ------------------------------------------------------------------------
    // Reader
    // ------------------------------------------------------------------------

    // A record that does not parse stops the run, so a garbled file never
    // reaches a verdict.
    function automatic void bad_record(input string file, input int number, input string text);
        $fatal(1, "%s:%0d: cannot read record '%s'", file, number, text);
    endfunction

    function automatic void check_point(input string file, input int number, input string kind,
                                        input int band, input real v, input int count,
                                        input real last_v);
        if (band < 0 || band >= BANDS)
            $fatal(1, "%s:%0d: band %0d out of range", file, number, band);
        if (count >= POINTS)
            $fatal(1, "%s:%0d: more than %0d %s points in band %0d", file, number, POINTS, kind, band);
        if (count > 0 && v <= last_v)
            $fatal(1, "%s:%0d: %s vctrl not ascending in band %0d", file, number, kind, band);
    endfunction

    function automatic void load(input string file);
        int    fd, code, number, band, k;
        string text, key, extra;
        real   a, b, c;
        real   last_line [0:BANDS-1];
        real   last_pump [0:BANDS-1];
        real   last_charge [0:BANDS-1];
        real   last_clamp;
        bit    seen [0:7];

        fd = $fopen(file, "r");
        if (fd == 0) $fatal(1, "parameter file '%s' not found", file);

        for (int i = 0; i < BANDS; i++) begin
            line_n[i] = 0;
            pump_n[i] = 0;
            charge_n[i] = 0;
        end
        clamp_n = 0;
        for (int i = 0; i < 8; i++) seen[i] = 0;
        number = 0;

        while (!$feof(fd)) begin
            code = $fgets(text, fd);
            if (code == 0) break;
            number++;

            for (int i = 0; i < text.len(); i++)
                if (text[i] == "#") begin
                    if (i == 0) text = "";
                    else        text = text.substr(0, i - 1);
                    break;
                end
            code = $sscanf(text, "%s", key);
            if (code < 1) continue;

            // Icarus cannot take strings as case items, so the keys are compared
            if (key == "vdd" || key == "c_loop" || key == "preset_fast" || key == "preset_slow" ||
                key == "rail_fast" || key == "rail_slow" || key == "pfd_reset" || key == "ref_delay") begin
                code = $sscanf(text, "%s %f %s", key, a, extra);
                if (code != 2) bad_record(file, number, text);
                if      (key == "vdd")         begin vdd         = a; seen[0] = 1; end
                else if (key == "c_loop")      begin c_loop      = a; seen[1] = 1; end
                else if (key == "preset_fast") begin preset_fast = a; seen[2] = 1; end
                else if (key == "preset_slow") begin preset_slow = a; seen[3] = 1; end
                else if (key == "rail_fast")   begin rail_fast   = a; seen[4] = 1; end
                else if (key == "rail_slow")   begin rail_slow   = a; seen[5] = 1; end
                else if (key == "pfd_reset")   begin pfd_reset   = a; seen[6] = 1; end
                else                           begin ref_delay   = a; seen[7] = 1; end
            end
            else if (key == "line") begin
                code = $sscanf(text, "%s %d %f %f %s", key, band, a, b, extra);
                if (code != 4) bad_record(file, number, text);
                check_point(file, number, "line", band, a, line_n[band], last_line[band]);
                last_line[band] = a;
                k = band * POINTS + line_n[band];
                line_v[k] = a;
                line_d[k] = b;
                line_n[band]++;
            end
            else if (key == "pump") begin
                code = $sscanf(text, "%s %d %f %f %f %s", key, band, a, b, c, extra);
                if (code != 5) bad_record(file, number, text);
                check_point(file, number, "pump", band, a, pump_n[band], last_pump[band]);
                last_pump[band] = a;
                k = band * POINTS + pump_n[band];
                pump_v[k]  = a;
                pump_up[k] = b;
                pump_dn[k] = c;
                pump_n[band]++;
            end
            else if (key == "charge") begin
                code = $sscanf(text, "%s %d %f %f %s", key, band, a, b, extra);
                if (code != 4) bad_record(file, number, text);
                check_point(file, number, "charge", band, a, charge_n[band], last_charge[band]);
                if (b <= 0.0) $fatal(1, "%s:%0d: charge ratio must be positive", file, number);
                last_charge[band] = a;
                k = band * POINTS + charge_n[band];
                charge_v[k] = a;
                charge_r[k] = b;
                charge_n[band]++;
            end
            else if (key == "clamp") begin
                code = $sscanf(text, "%s %f %f %s", key, a, b, extra);
                if (code != 3) bad_record(file, number, text);
                check_point(file, number, "clamp", 0, a, clamp_n, last_clamp);
                last_clamp = a;
                clamp_v[clamp_n] = a;
                clamp_i[clamp_n] = b;
                clamp_n++;
            end
            else $fatal(1, "%s:%0d: unknown record '%s'", file, number, key);
        end
        $fclose(fd);

        // completeness
        for (int i = 0; i < 8; i++)
            if (!seen[i]) $fatal(1, "%s: scalar record %0d of 8 missing", file, i + 1);
        for (int i = 0; i < BANDS; i++) begin
            if (line_n[i] < 8) $fatal(1, "%s: band %0d has %0d line points, 8 needed", file, i, line_n[i]);
            if (pump_n[i] < 2) $fatal(1, "%s: band %0d has %0d pump points, 2 needed", file, i, pump_n[i]);
            if (charge_n[i] < 2)
                $fatal(1, "%s: band %0d has %0d charge points, 2 needed", file, i, charge_n[i]);
        end
        if (clamp_n < 2) $fatal(1, "%s: %0d clamp points, 2 needed", file, clamp_n);
        if (c_loop <= 0.0) $fatal(1, "%s: c_loop must be positive", file);
        if (!(rail_fast < preset_fast && preset_fast < preset_slow && preset_slow < rail_slow))
            $fatal(1, "%s: levels must rise rail_fast < preset_fast < preset_slow < rail_slow", file);
    endfunction

    // ------------------------------------------------------------------------
    // Curves
    // ------------------------------------------------------------------------

    // Linear interpolation within a row. The line is extended along its end
    // segments, so the loop keeps its gain just past the fitted points, and
    // the currents are held at their end values.
    function automatic real line_delay(input int band, input real v);
        int k, last;
        k    = band * POINTS;
        last = k + line_n[band] - 2;
        while (k < last && v > line_v[k+1]) k++;
        return line_d[k] + (line_d[k+1] - line_d[k]) * (v - line_v[k]) / (line_v[k+1] - line_v[k]);
    endfunction

    function automatic real up_current(input int band, input real v);
        int k, last;
        k    = band * POINTS;
        last = k + pump_n[band] - 1;
        if (v <= pump_v[k])    return pump_up[k];
        if (v >= pump_v[last]) return pump_up[last];
        while (v > pump_v[k+1]) k++;
        return pump_up[k] + (pump_up[k+1] - pump_up[k]) * (v - pump_v[k]) / (pump_v[k+1] - pump_v[k]);
    endfunction

    function automatic real dn_current(input int band, input real v);
        int k, last;
        k    = band * POINTS;
        last = k + pump_n[band] - 1;
        if (v <= pump_v[k])    return pump_dn[k];
        if (v >= pump_v[last]) return pump_dn[last];
        while (v > pump_v[k+1]) k++;
        return pump_dn[k] + (pump_dn[k+1] - pump_dn[k]) * (v - pump_v[k]) / (pump_v[k+1] - pump_v[k]);
    endfunction

    // A detector pulse that one switch carries alone moves the held
    // current's charge times this ratio, the fitted charge per unit of skew.
    function automatic real charge_ratio(input int band, input real v);
        int k, last;
        k    = band * POINTS;
        last = k + charge_n[band] - 1;
        if (v <= charge_v[k])    return charge_r[k];
        if (v >= charge_v[last]) return charge_r[last];
        while (v > charge_v[k+1]) k++;
        return charge_r[k] + (charge_r[k+1] - charge_r[k]) * (v - charge_v[k]) / (charge_v[k+1] - charge_v[k]);
    endfunction

    function automatic real clamp_current(input real v);
        int k;
        k = 0;
        if (v <= clamp_v[0])           return clamp_i[0];
        if (v >= clamp_v[clamp_n - 1]) return clamp_i[clamp_n - 1];
        while (v > clamp_v[k+1]) k++;
        return clamp_i[k] + (clamp_i[k+1] - clamp_i[k]) * (v - clamp_v[k]) / (clamp_v[k+1] - clamp_v[k]);
    endfunction

    function automatic bit line_covers(input int band, input real v);
        return v >= line_v[band * POINTS] && v <= line_v[band * POINTS + line_n[band] - 1];
    endfunction

endpackage
