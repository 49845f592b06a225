// ----------------------------------------------------------------------------
// gc_model.sv -- real-number model of the rectifier loop
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

module gc_model;

    // ------------------------------------------------------------------------
    // Bench constants
    // ------------------------------------------------------------------------
    localparam real FREQUENCY = 6.78e6;
    localparam real PERIOD    = 1.0 / FREQUENCY;
    localparam real EDGE      = 2e-9;
    localparam real RTX       = 0.5;
    localparam real L1        = 950e-9;
    localparam real R1        = 0.81;
    localparam real C1        = 580e-12;
    localparam real L2        = 950e-9;
    localparam real R2        = 0.81;
    localparam real C2        = 580e-12;
    localparam real COUT      = 1e-6;
    localparam real RESR      = 5e-3;
    localparam real RAIL_ON   = 1.5;

    // Fixed step in ps; the delays below are rounded to it
    localparam int  STEP_PS   = 50;
    localparam real H         = STEP_PS * 1e-12;

    // ------------------------------------------------------------------------
    // Run settings and block parameters
    // ------------------------------------------------------------------------
    // All come as plusargs in SI units. Those that follow VOUT are given at
    // 2.0 V and 3.0 V (name_2, name_3).
    real vtx, k, vset, iload, vout_start, t_stop, t_measure, trace_step, active_settle;
    int  cycles;
    string trace_file, event_file;

    real swn_ron_2, swn_ron_3, rectp_ron_2, rectp_ron_3;
    real swn_vf, swn_rd, rectp_vf, rectp_rd;
    real drvn_q_2, drvn_q_3, drvp_q_2, drvp_q_3;
    real drvn_off_2, drvn_off_3, drvn_on_2, drvn_on_3;
    real drvp_on_2, drvp_on_3, drvp_off_2, drvp_off_3, drvp_dead_2, drvp_dead_3;
    real zcdn_trip_up, zcdn_trip_down, zcdn_rise, zcdn_fall, zcdn_swing;
    real dly_delay;
    real zcdp_delay_2, zcdp_delay_3, zcdp_on_2, zcdp_on_3;
    real zcdp_swing_2, zcdp_swing_3;
    real vcmp_lo, vcmp_hi, vcmp_rise, vcmp_fall;
    real control_2, control_3, ready_delay;
    real drvp_blank_2, drvp_blank_3, active_hold, after_active;

    // gc_zcdp trip (VX - VOUT) at the measured codes, at 2.0 V and 3.0 V
    localparam int CODES = 5;
    localparam int TRIM_CODES [CODES] = '{0, 16, 32, 48, 63};
    real zcdp_trip_2 [CODES];
    real zcdp_trip_3 [CODES];

    function automatic real argument(string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value)) begin
            $display("gc_model: +%s is missing", name);
            $fatal(1);
        end
        return value;
    endfunction

    // Linear in VOUT between the 2.0 V and 3.0 V points, held beyond them
    function automatic real follow(real at_2, real at_3, real vout);
        real x;
        x = (vout - 2.0) < 0.0 ? 0.0 : ((vout - 2.0) > 1.0 ? 1.0 : vout - 2.0);
        return at_2 + (at_3 - at_2) * x;
    endfunction

    // Linear in the code between the measured codes
    function automatic real trip(int code, real vout);
        int  n;
        real x;
        n = 0;
        while (n < CODES - 2 && code > TRIM_CODES[n + 1])
            n++;
        x = real'(code - TRIM_CODES[n]) / real'(TRIM_CODES[n + 1] - TRIM_CODES[n]);
        return follow(zcdp_trip_2[n] + x * (zcdp_trip_2[n + 1] - zcdp_trip_2[n]),
                      zcdp_trip_3[n] + x * (zcdp_trip_3[n + 1] - zcdp_trip_3[n]), vout);
    endfunction

    // ------------------------------------------------------------------------
    // Delayed logic signals
    // ------------------------------------------------------------------------
    // Inertial delay with one pending change: a change that reverts before
    // it is due is dropped, as a pulse shorter than a gate delay would be.
    localparam int ZC = 0, FIRE = 1, LOW = 2, PON = 3, SWITCH = 4, RECT = 5;
    localparam int SIGNALS = 6;
    bit  level  [SIGNALS];
    bit  target [SIGNALS];
    real due    [SIGNALS];

    function automatic bit settle(int index, bit value, real now, real delay);
        if (value != target[index]) begin
            target[index] = value;
            due[index]    = now + delay;
        end
        if (level[index] != target[index] && now >= due[index] - 0.5 * H)
            level[index] = target[index];
        return level[index];
    endfunction

    // ------------------------------------------------------------------------
    // Sequencer, the product RTL
    // ------------------------------------------------------------------------
    logic [4:0] sense;
    logic [8:0] control;
    gc_seq seq (.sense(sense), .control(control));

    // ------------------------------------------------------------------------
    // Loop state
    // ------------------------------------------------------------------------
    real t;
    real i1, i2, vc1, vc2, vcap;
    real vx, vout, term;
    real m, rload;

    // energies (J) and charge (C) since time zero
    real e_coil, e_load, e_gate, e_control, e_switch, e_rectifier, e_diode;
    real q_release;

    function automatic real transmitter(real at);
        real phase;
        phase = at - PERIOD * $floor(at / PERIOD);
        if (phase < EDGE)              return -vtx + 2.0 * vtx * phase / EDGE;
        if (phase < PERIOD / 2)        return vtx;
        if (phase < PERIOD / 2 + EDGE) return vtx - 2.0 * vtx * (phase - PERIOD / 2) / EDGE;
        return -vtx;
    endfunction

    integer trace, events;

    initial begin
        real  a, b, base, drop, resistance, loss, vc2_old, i_square, stop_time;
        real  esr, draw, vx_old, i2_old, i_in, i_avg, ready_time, next_trace;
        real  a11, a12, a22, r1, r2, det, rhs1, rhs2, e0, e1, i1_new, i2_new;
        real  last_zero, previous_zero, t_open, i_open, t_on, t_off, t_zero_down;
        real  step_vx, zc_delay, pon_delay, charge;
        bit   rail, ready, zc, fire, low, pon, closed, conducts, q, p, armed, p_old, closed_old;
        bit   dead_start, active, arm, pen, low_old, in_release, gate;
        bit   seq_active, zc_old, done_set, tail_set, done, tail;
        int   low_rises, pulses, code, code_open;
        real  t_release, t_active;
        real  delay;

        // --------------------------------------------------------------------
        // Settings
        // --------------------------------------------------------------------
        vtx         = argument("vtx");
        k           = argument("k");
        vset        = argument("vset");
        iload       = argument("iload");
        vout_start  = argument("vout_start");
        t_stop      = argument("t_stop");
        t_measure   = argument("t_measure");
        trace_step  = argument("trace_step");
        cycles      = int'(argument("cycles"));
        active_settle = argument("active_settle");
        swn_ron_2   = argument("swn_ron_2");     swn_ron_3   = argument("swn_ron_3");
        rectp_ron_2 = argument("rectp_ron_2");   rectp_ron_3 = argument("rectp_ron_3");
        swn_vf      = argument("swn_vf");        swn_rd      = argument("swn_rd");
        rectp_vf    = argument("rectp_vf");      rectp_rd    = argument("rectp_rd");
        drvn_q_2    = argument("drvn_q_2");      drvn_q_3    = argument("drvn_q_3");
        drvp_q_2    = argument("drvp_q_2");      drvp_q_3    = argument("drvp_q_3");
        drvn_off_2  = argument("drvn_off_2");    drvn_off_3  = argument("drvn_off_3");
        drvn_on_2   = argument("drvn_on_2");     drvn_on_3   = argument("drvn_on_3");
        drvp_on_2   = argument("drvp_on_2");     drvp_on_3   = argument("drvp_on_3");
        drvp_off_2  = argument("drvp_off_2");    drvp_off_3  = argument("drvp_off_3");
        drvp_dead_2 = argument("drvp_dead_2");   drvp_dead_3 = argument("drvp_dead_3");
        zcdn_trip_up   = argument("zcdn_trip_up");
        zcdn_trip_down = argument("zcdn_trip_down");
        zcdn_rise   = argument("zcdn_rise");
        zcdn_fall   = argument("zcdn_fall");
        zcdn_swing  = argument("zcdn_swing");
        dly_delay   = argument("dly_delay");
        for (int n = 0; n < CODES; n++) begin
            zcdp_trip_2[n] = argument($sformatf("zcdp_trip_c%0d_2", TRIM_CODES[n]));
            zcdp_trip_3[n] = argument($sformatf("zcdp_trip_c%0d_3", TRIM_CODES[n]));
        end
        zcdp_delay_2 = argument("zcdp_delay_2"); zcdp_delay_3 = argument("zcdp_delay_3");
        zcdp_on_2   = argument("zcdp_on_2");     zcdp_on_3   = argument("zcdp_on_3");
        zcdp_swing_2 = argument("zcdp_swing_2"); zcdp_swing_3 = argument("zcdp_swing_3");
        vcmp_lo     = argument("vcmp_lo");       vcmp_hi     = argument("vcmp_hi");
        vcmp_rise   = argument("vcmp_rise");     vcmp_fall   = argument("vcmp_fall");
        control_2   = argument("control_2");     control_3   = argument("control_3");
        ready_delay = argument("ready_delay");
        drvp_blank_2 = argument("drvp_blank_2"); drvp_blank_3 = argument("drvp_blank_3");
        active_hold  = argument("active_hold");
        after_active = argument("after_active");
        if (!$value$plusargs("trace=%s", trace_file) || !$value$plusargs("events=%s", event_file)) begin
            $display("gc_model: +trace and +events are needed");
            $fatal(1);
        end

        trace  = $fopen(trace_file, "w");
        events = $fopen(event_file, "w");
        if (trace == 0 || events == 0) begin
            $display("gc_model: cannot open the output files");
            $fatal(1);
        end
        $fdisplay(trace, "time vout vx loop term vc2 low active ready closed conducts e_coil e_load e_gate e_control e_switch e_rectifier e_diode");

        // --------------------------------------------------------------------
        // Initial state
        // --------------------------------------------------------------------
        m     = k * $sqrt(L1 * L2);
        rload = vset / iload;
        esr   = RESR / (1.0 + RESR / rload);
        t = 0.0;
        i1 = 0.0; i2 = 0.0; vc1 = 0.0; vc2 = 0.0;
        vcap = vout_start;
        vout = vout_start;
        vx = 0.0; term = 0.0;
        e_coil = 0.0; e_load = 0.0; e_gate = 0.0; e_control = 0.0;
        e_switch = 0.0; e_rectifier = 0.0; e_diode = 0.0; q_release = 0.0;
        for (int s = 0; s < SIGNALS; s++) begin
            level[s] = 1'b0; target[s] = 1'b0; due[s] = 0.0;
        end
        rail = vout_start > RAIL_ON;
        ready_time = rail ? ready_delay : -1.0;
        ready = 0; zc = 0; fire = 0; low = 0; pon = 0; closed = 0; conducts = 0;
        armed = 1; p = 0; q = 1; dead_start = 0; in_release = 0;
        last_zero = -1.0; previous_zero = -1.0;
        t_open = 0.0; i_open = 0.0; t_on = 0.0; t_off = 0.0; t_zero_down = 0.0;
        low_rises = 0; low_old = 0; pulses = 0;
        seq_active = 0; active = 0; zc_old = 0;
        done_set = 0; tail_set = 0; done = 0; tail = 0;
        code = 32; code_open = 32; t_release = 0.0; t_active = -1.0;
        next_trace = 0.0;
        stop_time  = t_stop;

        // An edge on ready applies the asynchronous reset of the sequencer,
        // whose flip-flops are written as edge-triggered.
        sense = 5'b10000;
        #1;
        sense = 5'b00000;
        #1;

        // --------------------------------------------------------------------
        // Time loop
        // --------------------------------------------------------------------
        while (t < t_stop) begin

            // Output node with its ESR; the control current and VOUT-side
            // gate drive come from VOUT once the rail is up
            draw = ready ? follow(control_2, control_3, vout) : 0.0;

            // VX as a + b * loop current for the devices that conduct; the
            // device itself drops drop + resistance * loop current
            base = (vcap - RESR * draw) / (1.0 + RESR / rload);
            if (closed) begin
                drop = 0.0;
                resistance = follow(swn_ron_2, swn_ron_3, vout);
                a = 0.0;
                b = resistance;
            end else if (conducts) begin
                drop = 0.0;
                resistance = follow(rectp_ron_2, rectp_ron_3, vout);
                a = base;
                b = resistance + esr;
            end else if (i2 >= 0.0) begin
                drop = rectp_vf;
                resistance = rectp_rd;
                a = base + drop;
                b = resistance + esr;
            end else begin
                drop = -swn_vf;
                resistance = swn_rd;
                a = drop;
                b = resistance;
            end

            // Coupled L1C1 and L2C2, trapezoidal
            r1  = RTX + R1;
            r2  = R2 + b;
            a11 = L1 / H + r1 / 2.0 + H / (4.0 * C1);
            a22 = L2 / H + r2 / 2.0 + H / (4.0 * C2);
            a12 = m / H;
            e0  = transmitter(t);
            e1  = transmitter(t + H);
            rhs1 = (L1 / H - r1 / 2.0 - H / (4.0 * C1)) * i1 + a12 * i2 + 0.5 * (e0 + e1) - vc1;
            rhs2 = a12 * i1 + (L2 / H - r2 / 2.0 - H / (4.0 * C2)) * i2 - a - vc2;
            det  = a11 * a22 - a12 * a12;
            i1_new = (rhs1 * a22 - a12 * rhs2) / det;
            i2_new = (a11 * rhs2 - a12 * rhs1) / det;
            vc1 = vc1 + H / (2.0 * C1) * (i1 + i1_new);
            vc2_old = vc2;
            vc2 = vc2 + H / (2.0 * C2) * (i2 + i2_new);
            i_avg    = 0.5 * (i2 + i2_new);
            i_square = 0.5 * (i2 * i2 + i2_new * i2_new);
            i2_old = i2;
            i1 = i1_new;
            i2 = i2_new;

            // Output capacitor and load
            vx_old = vx;
            vx     = a + b * i2;
            i_in   = (!closed && (conducts || i2_old >= 0.0)) ? i_avg : 0.0;
            vout   = (vcap + RESR * (i_in - draw)) / (1.0 + RESR / rload);
            vcap   = vcap + H / COUT * (i_in - vout / rload - draw);
            term   = vx + vc2;

            // Energies over the step. The terminal voltage is taken at the
            // middle of the step: with end values the 20 V swing of C2 alone
            // would add about 5 mW of apparent coil power.
            e_coil    = e_coil + H * ((a + 0.5 * (vc2_old + vc2)) * i_avg + b * i_square);
            e_load    = e_load + H * vout * vout / rload;
            e_control = e_control + H * vout * draw;
            loss      = H * (drop * i_avg + resistance * i_square);
            if (closed)
                e_switch = e_switch + loss;
            else if (conducts)
                e_rectifier = e_rectifier + loss;
            else
                e_diode = e_diode + loss;
            if (in_release)
                q_release = q_release + H * i_in;

            t = t + H;

            // Loop current zero crossings
            if (i2_old < 0.0 && i2 >= 0.0) begin
                previous_zero = last_zero;
                last_zero = t - H * i2 / (i2 - i2_old);
                $fdisplay(events, "zero_up %.6e", last_zero);
            end
            if (i2_old > 0.0 && i2 <= 0.0) begin
                t_zero_down = t - H * i2 / (i2 - i2_old);
                $fdisplay(events, "zero_down %.6e", t_zero_down);
            end

            // ----------------------------------------------------------------
            // Control rail and bias
            // ----------------------------------------------------------------
            if (!rail && vout > RAIL_ON) begin
                rail       = 1;
                ready_time = t + ready_delay;
            end
            ready = rail && t >= ready_time;

            // ----------------------------------------------------------------
            // Comparators and release delay
            // ----------------------------------------------------------------
            step_vx  = vx - vx_old;
            zc_delay = zcdn_rise;
            if (level[ZC])
                zc_delay = (step_vx < -0.01) ? zcdn_swing : zcdn_fall;
            zc   = settle(ZC, level[ZC] ? (vx > zcdn_trip_down) : (vx > zcdn_trip_up), t, zc_delay);
            fire = settle(FIRE, zc, t, zc ? dly_delay : 0.0);
            fire = fire && zc;
            low  = settle(LOW, level[LOW] ? (vout < vset * vcmp_hi) : (vout < vset * vcmp_lo), t,
                          level[LOW] ? vcmp_fall : vcmp_rise);
            // gc_zcdp answers a swing of VX to the low-side diode much
            // faster than a slow trip, which keeps the body-diode tail from
            // setting the rectifier latch again once zc falls
            if (!level[PON])
                pon_delay = follow(zcdp_on_2, zcdp_on_3, vout);
            else if (vx - vout < -0.3)
                pon_delay = follow(zcdp_swing_2, zcdp_swing_3, vout);
            else
                pon_delay = follow(zcdp_delay_2, zcdp_delay_3, vout);
            pon  = settle(PON, (vx - vout) > trip(code, vout), t, pon_delay);

            // ----------------------------------------------------------------
            // Turn-off report of gc_drvp, captured at the zc fall
            // ----------------------------------------------------------------
            // PON high once the blanking after the release has passed
            if (zc && pon && done_set && t >= t_release + follow(drvp_blank_2, drvp_blank_3, vout))
                tail_set = 1;
            if (!zc && zc_old) begin
                done = done_set;
                tail = tail_set;
                done_set = 0;
                tail_set = 0;
                if (done)
                    $fdisplay(events, "turnoff %.6e %0d %0d %0d", t, tail, code, active);
            end
            zc_old = zc;

            // Sequencer; active can be held back from the drivers
            sense = {ready, low, zc, done, tail};
            #(STEP_PS);
            {pen, seq_active, arm} = control[8:6];
            code = control[5:0];
            if (seq_active && t_active < 0.0) begin
                t_active = t;
                $fdisplay(events, "active %.6e %0d", t, code);
                if (after_active > 0.0 && t + after_active < stop_time)
                    stop_time = t + after_active;
            end
            active = seq_active && t >= t_active + active_hold;

            // ----------------------------------------------------------------
            // Switch driver: open latch q, reset-dominant on zc low
            // ----------------------------------------------------------------
            q = !ready || (zc && ((fire && arm && active) || (!active && low) || q));
            closed_old = closed;
            closed = settle(SWITCH, !q, t, q ? follow(drvn_off_2, drvn_off_3, vout)
                                           : follow(drvn_on_2, drvn_on_3, vout));
            if (closed && !closed_old) begin
                charge = follow(drvn_q_2, drvn_q_3, vout);
                vcap   = vcap - charge / COUT;
                e_gate = e_gate + charge * vout;
            end

            // ----------------------------------------------------------------
            // Rectifier driver: latch p, set once per release
            // ----------------------------------------------------------------
            p_old = p;
            p = ready && pon && ((pen && armed && !closed) || p);
            armed = !zc || (armed && !p);
            if (p_old && !p && zc) begin
                done_set  = 1;
                t_release = t;
            end
            if (p && !p_old)
                dead_start = closed_old && !closed;
            if (p)
                delay = dead_start ? follow(drvp_dead_2, drvp_dead_3, vout) : follow(drvp_on_2, drvp_on_3, vout);
            else
                delay = follow(drvp_off_2, drvp_off_3, vout);
            gate = settle(RECT, p, t, delay);
            if (gate && !conducts) begin
                conducts = 1;
                pulses   = pulses + 1;
                if (pulses == 1)
                    t_on = t;
            end else if (!gate && conducts) begin
                conducts = 0;
                t_off = t;
                charge = follow(drvp_q_2, drvp_q_3, vout);
                vcap   = vcap - charge / COUT;
                e_gate = e_gate + charge * vout;
            end

            // ----------------------------------------------------------------
            // Release records
            // ----------------------------------------------------------------
            if (closed_old && !closed && ready) begin
                in_release = 1;
                q_release  = 0.0;
                t_open     = t;
                i_open     = i2;
                code_open  = code;
                t_on       = t;
                t_off      = t;
                pulses     = 0;
            end
            if (!closed_old && closed && in_release) begin
                in_release = 0;
                $fdisplay(events, "release %.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e %0d %0d",
                          t_open, i_open, t_on, t_off, t, q_release, last_zero, previous_zero, pulses,
                          code_open);
            end

            // ----------------------------------------------------------------
            // Trace and stop
            // ----------------------------------------------------------------
            if (t >= next_trace) begin
                $fdisplay(trace, "%.6e %.6e %.6e %.6e %.6e %.6e %0d %0d %0d %0d %0d %.9e %.9e %.9e %.9e %.9e %.9e %.9e",
                          t, vout, vx, i2, term, vc2, low, active, ready, closed, conducts,
                          e_coil, e_load, e_gate, e_control, e_switch, e_rectifier, e_diode);
                next_trace = next_trace + trace_step;
            end
            if (low && !low_old && t > t_measure && t_active >= 0.0 && t > t_active + active_settle) begin
                low_rises = low_rises + 1;
                if (cycles > 0 && low_rises > cycles)
                    stop_time = t + 2.0 * trace_step;
            end
            low_old = low;
            if (t > stop_time)
                break;
        end

        $fdisplay(events, "end %.6e", t);
        $fclose(trace);
        $fclose(events);
        $finish;
    end

endmodule
