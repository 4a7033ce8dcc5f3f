// rowramp: real-number model of the macro, its period equation event by event: RAMP charges at Ichg(code)/C(code)
// and discharges at KDCHG(code) times that slope between the comparators' trip levels (tap, kickback and offset),
// and turns a delay TD plus a changeover TSW after each trip, so T = (Vtop - Vbot) * (1/s_c + 1/s_d) with
// Vtop = VH trip + s_c * (TD_H + TSW_H) and Vbot = VL trip - s_d * (TD_L + TSW_L), C and KDCHG straight lines in
// the code.
// Every parameter, the table ICHG[code] included, comes from the in-place characterisation of the same corner and
// sample (benches/char.sp), read from the file +rowramp_params=PATH, and a missing or unreadable file stops the
// simulation; currents scale with IREF, the taps with VREF, and below half the characterised supply RAMP and DCHG
// are held low (bias settling is not modelled).
// Inputs the equations can't run on hold RAMP where it is until an input changes: a missing or non-physical bias
// (IREF or VREF at or below zero or not finite, a slope at or below zero, the VL trip at or above the VH trip)
// holds DCHG at its level as the silicon would, with no current and no edge, and an unknown TRIM bit makes DCHG x,
// each with one $warning that says why.
`timescale 1ns / 1fs

module rowramp_model (
    input  real        VDD,   // V, supply
    input  real        VSS,   // V, ground reference of RAMP
    input  real        VREF,  // V, bench reference voltage (the ladder's input)
    input  real        IREF,  // A, bench reference current
    input  wire [4:0]  TRIM,  // trim code, 16 untrimmed; the frequency rises with the code
    output real        RAMP,  // V
    output logic       DCHG   // high while discharging
);
    // ---- parameters (SI units), read from the file ----
    real VDD_CHAR;    // V    supply of the characterisation
    real VREF_CHAR;   // V    bench reference voltage of the characterisation
    real IREF_CHAR;   // A    bench reference current of the characterisation
    real C_RAMP;      // F    the ramp node's capacitance seen by the charge current (Ichg / rising slope), code 16
    real C_RAMP_PER_CODE;  // F  its change a code (the DC current and the ramp's differ by a share that moves)
    real ICHG [0:31]; // A    charge current at each code (file names ICHG_0 .. ICHG_31)
    real KDCHG;       // 1    Idchg / Ichg (the discharge mirror's ratio, 9 by design), code 16
    real KDCHG_PER_CODE;   // 1  its change a code
    real VL_TAP;      // V    the VL tap (ladder), mean over a period
    real VH_TAP;      // V    the VH tap, mean over a period
    real DVTAP_L;     // V    the VL tap's disturbance as RAMP crosses it (kickback, DR8)
    real DVTAP_H;     // V    the VH tap's disturbance as RAMP crosses it
    real VOS_L;       // V    VL comparator's trip level above the disturbed tap (its built-in threshold and offset)
    real VOS_H;       // V    VH comparator's trip level above the disturbed tap
    real TD_L;        // s    VL comparator, latch and driver: trip to the steering phase
    real TD_H;        // s    VH comparator, latch and driver: trip to the steering phase
    real TSW_L;       // s    changeover at the bottom: RAMP keeps falling this long after the steering phase
    real TSW_H;       // s    changeover at the top: RAMP keeps rising this long after the steering phase

    localparam int NPARAM = 49;
    string  pfile;
    integer fd, nread, n, nseen;
    string  line, name, rest;
    real    value;
    bit     seen [0:NPARAM-1];
    bit     loaded = 0;

    // the index of a parameter's name (ICHG_k: 15 + k), or -1 for a name the model does not have
    function automatic int pindex(input string nm);
        if (nm == "VDD_CHAR") return 0;
        if (nm == "VREF_CHAR") return 1;
        if (nm == "IREF_CHAR") return 2;
        if (nm == "C_RAMP") return 3;
        if (nm == "KDCHG") return 4;
        if (nm == "VL_TAP") return 5;
        if (nm == "VH_TAP") return 6;
        if (nm == "DVTAP_L") return 7;
        if (nm == "DVTAP_H") return 8;
        if (nm == "VOS_L") return 9;
        if (nm == "VOS_H") return 10;
        if (nm == "TD_L") return 11;
        if (nm == "TD_H") return 12;
        if (nm == "TSW_L") return 13;
        if (nm == "TSW_H") return 14;
        for (int c = 0; c < 32; c++) if (nm == $sformatf("ICHG_%0d", c)) return 15 + c;
        if (nm == "C_RAMP_PER_CODE") return 47;
        if (nm == "KDCHG_PER_CODE") return 48;
        return -1;
    endfunction

    task automatic setp(input int k, input real v);
        case (k)
            0: VDD_CHAR = v;
            1: VREF_CHAR = v;
            2: IREF_CHAR = v;
            3: C_RAMP = v;
            4: KDCHG = v;
            5: VL_TAP = v;
            6: VH_TAP = v;
            7: DVTAP_L = v;
            8: DVTAP_H = v;
            9: VOS_L = v;
            10: VOS_H = v;
            11: TD_L = v;
            12: TD_H = v;
            13: TSW_L = v;
            14: TSW_H = v;
            47: C_RAMP_PER_CODE = v;
            48: KDCHG_PER_CODE = v;
            default: ICHG[k - 15] = v;
        endcase
    endtask

    initial begin
        if (!$value$plusargs("rowramp_params=%s", pfile)) pfile = "rowramp_model.params";
        fd = $fopen(pfile, "r");
        if (fd == 0) $fatal(1, "rowramp_model: cannot open the parameter file %s", pfile);
        while (!$feof(fd)) begin
            line = "";
            nread = $fgets(line, fd);
            if (nread == 0) continue;
            // a comment or blank line
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n" || line[0] == " " && line.len() == 1) continue;
            n = $sscanf(line, "%s %f %s", name, value, rest);
            if (n != 2) $fatal(1, "rowramp_model: unreadable line in %s: %s", pfile, line);
            n = pindex(name);
            if (n < 0) $fatal(1, "rowramp_model: unknown parameter %s in %s", name, pfile);
            if (seen[n]) $fatal(1, "rowramp_model: %s given twice in %s", name, pfile);
            seen[n] = 1;
            setp(n, value);
        end
        $fclose(fd);
        nseen = 0;
        for (int k = 0; k < NPARAM; k++) nseen += seen[k];
        if (nseen != NPARAM) $fatal(1, "rowramp_model: %0d of %0d parameters in %s", nseen, NPARAM, pfile);
        if (!(c_ramp(0) > 0.0 && c_ramp(31) > 0.0 && kdchg(0) > 0.0 && kdchg(31) > 0.0 && ICHG[0] > 0.0
              && VH_TAP > VL_TAP && IREF_CHAR > 0.0 && VREF_CHAR > 0.0 && VDD_CHAR > 0.0
              && TD_L + TSW_L >= 0.0 && TD_H + TSW_H >= 0.0))
            $fatal(1, "rowramp_model: parameters out of range in %s", pfile);
        loaded = 1;
    end

    // ---- the equations ----
    function automatic real ichg(input logic [4:0] code, input real iref);  // A
        return ICHG[code] * iref / IREF_CHAR;
    endfunction

    function automatic real c_ramp(input logic [4:0] code);  // F
        return C_RAMP + C_RAMP_PER_CODE * (real'(code) - 16.0);
    endfunction

    function automatic real kdchg(input logic [4:0] code);
        return KDCHG + KDCHG_PER_CODE * (real'(code) - 16.0);
    endfunction

    function automatic real slope_c(input logic [4:0] code, input real iref);  // V/s, charging
        return ichg(code, iref) / c_ramp(code);
    endfunction

    function automatic real slope_d(input logic [4:0] code, input real iref);  // V/s, discharging
        return kdchg(code) * ichg(code, iref) / c_ramp(code);
    endfunction

    function automatic real trip_h(input real vref);  // V: RAMP level at which the VH comparator trips
        return VH_TAP * vref / VREF_CHAR + DVTAP_H + VOS_H;
    endfunction

    function automatic real trip_l(input real vref);  // V: RAMP level at which the VL comparator trips
        return VL_TAP * vref / VREF_CHAR + DVTAP_L + VOS_L;
    endfunction

    // the settled period at a code, the bench references and this file's parameters, in seconds
    function automatic real period_s(input logic [4:0] code, input real vref, input real iref);
        real sc, sd, vtop, vbot;
        sc = slope_c(code, iref);
        sd = slope_d(code, iref);
        vtop = trip_h(vref) + sc * (TD_H + TSW_H);
        vbot = trip_l(vref) - sd * (TD_L + TSW_L);
        return (vtop - vbot) * (1.0 / sc + 1.0 / sd);
    endfunction

    // ---- the waveform, event by event ----
    // A segment is RAMP = v0 + slope * (t - t0). Rising, RAMP runs to the VH trip level, then on for TD_H (DCHG rises)
    // and TSW_H (the changeover) before it falls; falling, to the VL trip level, then TD_L (DCHG falls) and TSW_L.
    // A change of TRIM, IREF, VREF or VDD ends a wait early: a ramp to a trip level is re-aimed at the new slope, a
    // delay keeps its own clock.
    typedef enum {OFF, RISE, RISE_TD, RISE_SW, FALL, FALL_TD, FALL_SW} phase_t;
    phase_t phase = OFF;
    real    v0 = 0.0, t0 = 0.0, slope = 0.0, wait_ns = 0.0, t_left = 0.0, t_start = 0.0;
    bit     reached;
    string  why = "";   // the reason the model is stopped for, "" while it runs
    localparam real NS = 1e-9;
    localparam real RAMP_STEP_NS = 1.0;   // RAMP is refreshed this often between events (for display only)

    function automatic real vnow();
        return v0 + slope * ($realtime - t0) * NS;
    endfunction

    function automatic bit powered();
        return loaded && (VDD - VSS) > 0.5 * VDD_CHAR;
    endfunction

    function automatic bit rising(input phase_t p);
        return p == RISE || p == RISE_TD || p == RISE_SW;
    endfunction

    // DCHG's level in a phase: high from the top's steering edge to the bottom's
    function automatic logic dchg_of(input phase_t p);
        return p == RISE_SW || p == FALL || p == FALL_TD;
    endfunction

    function automatic bit finite(input real x);
        return x - x == 0.0;   // false for NaN and +-inf
    endfunction

    // why the equations can't run on the present inputs, "" when they can: a known code, positive finite
    // references, both slopes positive and the trough below the peak (a NaN anywhere fails a comparison)
    function automatic string stop_reason();
        real sc, sd;
        if ($isunknown(TRIM)) return "TRIM unknown";
        if (!(IREF > 0.0 && finite(IREF))) return "IREF at or below zero or not finite";
        if (!(VREF > 0.0 && finite(VREF))) return "VREF at or below zero or not finite";
        sc = slope_c(TRIM, IREF);
        sd = slope_d(TRIM, IREF);
        if (!(sc > 0.0 && finite(sc) && sd > 0.0 && finite(sd))) return "a ramp slope at or below zero";
        if (!(trip_h(VREF) > trip_l(VREF))) return "the VL trip at or above the VH trip";
        if (!(trip_h(VREF) + sc * (TD_H + TSW_H) > trip_l(VREF) - sd * (TD_L + TSW_L)))
            return "the trough at or above the peak";
        return "";
    endfunction

    function automatic bit runnable();
        return stop_reason() == "";
    endfunction

    // a new segment from where RAMP is now, at the slope of the present inputs (none while they are not runnable)
    task automatic segment(input phase_t p, input real dv, input real delay_s);
        v0 = vnow() + dv; t0 = $realtime; phase = p;
        slope = !runnable() ? 0.0 : rising(p) ? slope_c(TRIM, IREF) : -slope_d(TRIM, IREF);
        t_left = delay_s;
    endtask

    initial begin
        DCHG = 1'b0;
        wait (loaded);
        forever begin
            if (!powered()) begin
                phase = OFF; DCHG = 1'b0; v0 = 0.0; slope = 0.0; t0 = $realtime;
                @(VDD or VSS);
                if (powered()) begin v0 = 0.0; t0 = $realtime; segment(RISE, 0.0, 0.0); end
                continue;
            end
            if (!runnable()) begin
                // stopped: RAMP stays; DCHG x for an unknown code, else at its phase's level; one warning a reason
                if (stop_reason() != why) begin
                    why = stop_reason();
                    $warning("rowramp_model: stopped at %.3f us: %s", $realtime * 1.0e-3, why);
                end
                segment(phase, 0.0, t_left);
                DCHG = $isunknown(TRIM) ? 1'bx : dchg_of(phase);
                @(TRIM or IREF or VREF or VDD or VSS);
                if (powered() && runnable()) begin DCHG = dchg_of(phase); segment(phase, 0.0, t_left); why = ""; end
                continue;
            end
            case (phase)
                RISE:    wait_ns = (trip_h(VREF) - vnow()) / slope / NS;
                FALL:    wait_ns = (vnow() - trip_l(VREF)) / -slope / NS;
                default: wait_ns = t_left / NS;
            endcase
            if (wait_ns < 0.0) wait_ns = 0.0;
            t_start = $realtime;
            reached = 1'b0;
            fork
                begin #(wait_ns); reached = 1'b1; end
                @(TRIM or IREF or VREF or VDD or VSS);
            join_any
            disable fork;
            if (!reached) begin
                // interrupted by an input: take the slope again from here
                if (phase != RISE && phase != FALL) t_left -= ($realtime - t_start) * NS;
                segment(phase, 0.0, t_left);
                continue;
            end
            case (phase)
                // DCHG moves TD after the trip, or at the turn if the changeover time is negative
                RISE:    segment(RISE_TD, 0.0, TD_H + (TSW_H < 0.0 ? TSW_H : 0.0));
                RISE_TD: begin DCHG = 1'b1; segment(RISE_SW, 0.0, TSW_H > 0.0 ? TSW_H : 0.0); end
                RISE_SW: segment(FALL, 0.0, 0.0);
                FALL:    segment(FALL_TD, 0.0, TD_L + (TSW_L < 0.0 ? TSW_L : 0.0));
                FALL_TD: begin DCHG = 1'b0; segment(FALL_SW, 0.0, TSW_L > 0.0 ? TSW_L : 0.0); end
                FALL_SW: segment(RISE, 0.0, 0.0);
                default: ;
            endcase
        end
    end

    // RAMP as a real output, refreshed at every segment and every RAMP_STEP_NS
    always @(phase or v0 or t0) RAMP = VSS + (phase == OFF ? 0.0 : vnow());
    always #(RAMP_STEP_NS) RAMP = VSS + (phase == OFF ? 0.0 : vnow());
endmodule
