// ---------------------------------------------------------------------------
// refbuf_rnm.sv: real-number model of the reference buffer
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module refbuf_rnm #(
    // ---- loop, normal mode, fitted at tt (no zero: Rz = 1/gm6)
    parameter real a0_db            = 88.85,
    parameter real a2_db            = 40.76,
    parameter real gbw_mhz          = 9.851,
    parameter real p2_mhz           = 35.39,
    parameter real zero_mhz         = 1.0e9,
    parameter real cc_pf            = 1.503,
    parameter real cl_pf            = 5.003,

    // ---- large signal, normal mode, fitted at tt; i6_ua is M7's current as the kick's
    // recharge shows it, about 0.7 of twelve times IREF
    parameter real slew_up_vus      = 12.59,
    parameter real slew_down_vus    = 12.19,
    parameter real i6_ua            = 82.80,
    parameter real vq_v             = 1.2,
    parameter real vos_mv           = 0.0032,

    // ---- low-power mode (lp high), fitted at tt
    parameter real a0_db_lp         = 89.53,
    parameter real a2_db_lp         = 41.61,
    parameter real gbw_mhz_lp       = 7.169,
    parameter real p2_mhz_lp        = 23.94,
    parameter real zero_mhz_lp      = 1.0e9,
    parameter real cc_pf_lp         = 1.503,
    parameter real cl_pf_lp         = 5.003,
    parameter real slew_up_vus_lp   = 4.909,
    parameter real slew_down_vus_lp = 5.293,
    parameter real i6_ua_lp         = 32.37,
    parameter real vq_v_lp          = 1.1998,
    parameter real vos_mv_lp        = -0.2277,

    // ---- power-down, bias wake-up at the worst corner of each mode (ss_hot in both)
    parameter real bias_wake_us     = 2.170,
    parameter real wake_lp_us       = 2.166,
    parameter real rpd_kohm         = 100.0,

    // ---- mode change while running: VOUT back within band_mv of its final value this long
    // after the edge of lp (up: LP to normal, lp falling; down: lp rising), the worst corner
    parameter real change_up_us     = 0.48,
    parameter real change_down_us   = 0.60,
    parameter real change_mv        = 10.0,
    parameter real band_mv          = 0.6,

    // A 0.1 ns step, 1/50 of the output pole's time constant, puts the kick's settling
    // within 0.2 ns of a four times finer step. At 0.2 ns a grazing lobe moved it by 15 ns.
    parameter real step_ns          = 0.1
) (
    input  real  vin,
    input  real  iload,
    input  logic pd,
    input  logic lp,
    output real  vout
);

    localparam real pi  = 3.14159265358979;
    localparam real rpd = rpd_kohm * 1e3;
    localparam real h   = step_ns * 1e-9;

    // ---- elements of the two-stage Miller amplifier, in the mode in use
    real cc, cl;
    real gm1, gm6, rz, go, g1;
    real iup, idn, i6, vov6, vos, vq;
    real bias_wake;

    task automatic use_mode(input real a0_db, input real a2_db, input real gbw_mhz,
                            input real p2_mhz, input real zero_mhz, input real cc_pf,
                            input real cl_pf, input real slew_up_vus, input real slew_down_vus,
                            input real i6_ua, input real vq_v, input real vos_mv,
                            input real wake_us);
        cc   = cc_pf * 1e-12;
        cl   = cl_pf * 1e-12;
        gm1  = 2.0 * pi * gbw_mhz * 1e6 * cc;                           // GBW = gm1 / (2 pi Cc)
        gm6  = 2.0 * pi * p2_mhz * 1e6 * cl;                            // p2 = gm6 / (2 pi CL)
        rz   = 1.0 / gm6 + 1.0 / (2.0 * pi * zero_mhz * 1e6 * cc);     // zero = 1 / (2 pi Cc (Rz - 1/gm6))
        go   = gm6 / 10.0 ** (a2_db / 20.0);                            // A2 = gm6 / go
        g1   = gm1 * gm6 / go / 10.0 ** (a0_db / 20.0);                 // A0 = gm1 gm6 / (g1 go)
        iup  = slew_up_vus * 1e6 * cc;                                  // slew = Itail / Cc
        idn  = slew_down_vus * 1e6 * cc;
        i6   = i6_ua * 1e-6;
        vov6 = 2.0 * i6 / gm6;                                          // square law, gm6 = 2 I6 / Vov6
        vos  = vos_mv * 1e-3;
        vq   = vq_v;
        bias_wake = wake_us * 1e3;
    endtask

    task automatic select(input bit low);
        if (low)
            use_mode(a0_db_lp, a2_db_lp, gbw_mhz_lp, p2_mhz_lp, zero_mhz_lp, cc_pf_lp, cl_pf_lp,
                     slew_up_vus_lp, slew_down_vus_lp, i6_ua_lp, vq_v_lp, vos_mv_lp, wake_lp_us);
        else
            use_mode(a0_db, a2_db, gbw_mhz, p2_mhz, zero_mhz, cc_pf, cl_pf,
                     slew_up_vus, slew_down_vus, i6_ua, vq_v, vos_mv, bias_wake_us);
    endtask

    // ---- state
    real v       = 0.0;     // VOUT
    real vcc     = 0.0;     // on Cc: X's departure less VOUT
    real t_bias  = 0.0;     // bias up from this time, ns
    real t_edge  = 0.0;     // last change of mode while running, ns
    real tau     = 1.0;     // decay of its excursion, ns
    real height  = 0.0;     // its excursion at the edge, V
    bit  started = 1'b0;
    bit  down    = 1'b1;
    bit  mode    = 1'b0;

    real vd, i1, vx, ic, v1, dv, dvcc, excursion;

    // N1 carries no capacitance, so its node equation is solved in place. v1 is N1's
    // departure from its level with VOUT at vq and M6 at I6; the pair draws i1 out of N1.
    function real cc_current(input real i_pair, input real x);
        return -(i_pair + g1 * x) / (1.0 + g1 * rz);
    endfunction

    // pair steering its tail current
    function real pair_current(input real d);
        return d > 0.0 ? iup * $tanh(gm1 * d / iup) : idn * $tanh(gm1 * d / idn);
    endfunction

    // M6 in square law, off below -Vov6
    function real m6_current(input real x);
        real y;
        y = 1.0 + x / vov6;
        return y > 0.0 ? i6 * y * y : 0.0;
    endfunction

    // N1 where M6 carries I6 less the load and the output conductance's current
    function real n1_quiescent(input real vo, input real il);
        real share;
        share = 1.0 - (go * (vo - vq) + il) / i6;
        return vov6 * ($sqrt(share > 0.0 ? share : 0.0) - 1.0);
    endfunction

    // operating point, the pair balancing N1's conductance
    task automatic settle_in_place();
        v = vin + vos;
        repeat (4) v = vin + vos + g1 * n1_quiescent(v, iload) / gm1;
        vcc = n1_quiescent(v, iload) - v;
    endtask

    initial begin
        if (change_mv <= band_mv) $fatal(1, "change_mv must exceed band_mv");
        select(1'b0);
    end

    always begin
        #(step_ns);
        excursion = 0.0;

        // ---- power-down, also for an unknown PD or LP: VOUT pulled towards AVSS
        if (pd !== 1'b0 || (lp !== 1'b0 && lp !== 1'b1)) begin
            started = 1'b1;
            down    = 1'b1;
            if (lp === 1'b0 || lp === 1'b1) begin
                mode = lp;
                select(mode);
            end
            v   = v + h * (-v / rpd - iload) / cl;
            vcc = n1_quiescent(v, iload) - v;

        // ---- running from the first step
        end else if (!started) begin
            started = 1'b1;
            down    = 1'b0;
            mode    = lp;
            select(mode);
            settle_in_place();

        // ---- bias waking: the amplifier is off and VOUT floats on CL. A change of mode
        // here ends the wake no sooner than that mode's change time.
        end else if (down || $realtime < t_bias) begin
            if (down) begin
                down   = 1'b0;
                mode   = lp;
                select(mode);
                t_bias = $realtime + bias_wake;
            end else if (lp !== mode) begin
                mode = lp;
                select(mode);
                t_bias = $realtime + (mode ? change_down_us : change_up_us) * 1e3 > t_bias ?
                         $realtime + (mode ? change_down_us : change_up_us) * 1e3 : t_bias;
            end
            v   = v - h * iload / cl;
            vcc = n1_quiescent(v, iload) - v;

        // ---- running: first stage into Cc and Rz, second stage into CL
        end else begin

            // A change of mode while running restarts the loop at the new mode's operating
            // point and adds an excursion that decays through the band exactly at the change
            // time, so the recovery is the measured one and not the loop's own.
            if (lp !== mode) begin
                mode   = lp;
                select(mode);
                settle_in_place();
                t_edge = $realtime;
                height = change_mv * 1e-3;
                tau    = (mode ? change_down_us : change_up_us) * 1e3 / $ln(change_mv / band_mv);
            end

            vd   = vin + vos - v;
            i1   = pair_current(vd);
            vx   = v + vcc;
            ic   = cc_current(i1, vx);
            v1   = vx + rz * ic;
            dvcc = ic / cc;
            dv   = (ic + i6 - m6_current(v1) - go * (v - vq) - iload) / cl;
            vcc  = vcc + h * dvcc;
            v    = v + h * dv;
            if (height != 0.0) begin
                excursion = height * $exp(-($realtime - t_edge) / tau);
                if (excursion < 1e-3 * band_mv * 1e-3) height = 0.0;
            end
        end

        vout <= v + excursion;
    end

endmodule
