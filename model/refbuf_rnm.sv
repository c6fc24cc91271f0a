// ---------------------------------------------------------------------------
// refbuf_rnm.sv: real-number model of the reference buffer
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module refbuf_rnm #(
    // ---- loop, fitted at tt
    parameter real a0_db         = 89.26,
    parameter real a2_db         = 40.75,
    parameter real gbw_mhz       = 9.573,
    parameter real p2_mhz        = 31.63,
    parameter real zero_mhz      = 443.3,
    parameter real cc_pf         = 1.503,
    parameter real cl_pf         = 4.334,

    // ---- large signal, fitted at tt
    parameter real slew_up_vus   = 12.90,
    parameter real slew_down_vus = 12.40,
    parameter real i6_ua         = 120.9,
    parameter real vq_v          = 1.2,
    parameter real vos_mv        = 0.0027,

    // ---- power-down, bias wake-up fitted at the worst corner (ss_hot)
    parameter real bias_wake_us  = 1.966,
    parameter real rpd_kohm      = 100.0,

    // A 0.1 ns step, 1/50 of the output pole's time constant, puts the kick's settling
    // within 0.2 ns of a four times finer step. At 0.2 ns a grazing lobe moved it by 15 ns.
    parameter real step_ns       = 0.1
) (
    input  real  vin,
    input  real  iload,
    input  logic pd,
    output real  vout
);

    // ---- elements of the two-stage Miller amplifier
    localparam real pi   = 3.14159265358979;
    localparam real cc   = cc_pf * 1e-12;
    localparam real cl   = cl_pf * 1e-12;
    localparam real gm1  = 2.0 * pi * gbw_mhz * 1e6 * cc;                // GBW = gm1 / (2 pi Cc)
    localparam real gm6  = 2.0 * pi * p2_mhz * 1e6 * cl;                 // p2 = gm6 / (2 pi CL)
    localparam real rz   = 1.0 / gm6 + 1.0 / (2.0 * pi * zero_mhz * 1e6 * cc); // zero = 1 / (2 pi Cc (Rz - 1/gm6))
    localparam real go   = gm6 / 10.0 ** (a2_db / 20.0);                 // A2 = gm6 / go
    localparam real g1   = gm1 * gm6 / go / 10.0 ** (a0_db / 20.0);      // A0 = gm1 gm6 / (g1 go)
    localparam real iup  = slew_up_vus * 1e6 * cc;                       // slew = Itail / Cc
    localparam real idn  = slew_down_vus * 1e6 * cc;
    localparam real i6   = i6_ua * 1e-6;
    localparam real vov6 = 2.0 * i6 / gm6;                               // square law, gm6 = 2 I6 / Vov6
    localparam real vos  = vos_mv * 1e-3;
    localparam real rpd  = rpd_kohm * 1e3;
    localparam real h    = step_ns * 1e-9;

    // ---- state
    real v       = 0.0;     // VOUT
    real vcc     = 0.0;     // on Cc: X's departure less VOUT
    real t_bias  = 0.0;     // bias up from this time, ns
    bit  started = 1'b0;
    bit  down    = 1'b1;

    real vd, i1, vx, ic, v1, dv, dvcc;

    // N1 carries no capacitance, so its node equation is solved in place. v1 is N1's
    // departure from its level with VOUT at vq_v and M6 at I6; the pair draws i1 out of N1.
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
        share = 1.0 - (go * (vo - vq_v) + il) / i6;
        return vov6 * ($sqrt(share > 0.0 ? share : 0.0) - 1.0);
    endfunction

    always begin
        #(step_ns);

        // ---- operating point at the first step, the pair balancing N1's conductance
        if (!started) begin
            started = 1'b1;
            if (pd === 1'b0) begin
                v = vin + vos;
                repeat (4) v = vin + vos + g1 * n1_quiescent(v, iload) / gm1;
                vcc  = n1_quiescent(v, iload) - v;
                down = 1'b0;
            end

        // ---- power-down, also for an unknown PD: VOUT pulled towards AVSS
        end else if (pd !== 1'b0) begin
            down = 1'b1;
            v    = v + h * (-v / rpd - iload) / cl;
            vcc  = n1_quiescent(v, iload) - v;

        // ---- bias waking: the amplifier is off and VOUT floats on CL
        end else if (down || $realtime < t_bias) begin
            if (down) begin
                down   = 1'b0;
                t_bias = $realtime + bias_wake_us * 1e3;
            end
            v   = v - h * iload / cl;
            vcc = n1_quiescent(v, iload) - v;

        // ---- running: first stage into Cc and Rz, second stage into CL
        end else begin
            vd   = vin + vos - v;
            i1   = pair_current(vd);
            vx   = v + vcc;
            ic   = cc_current(i1, vx);
            v1   = vx + rz * ic;
            dvcc = ic / cc;
            dv   = (ic + i6 - m6_current(v1) - go * (v - vq_v) - iload) / cl;
            vcc  = vcc + h * dvcc;
            v    = v + h * dv;
        end

        vout <= v;
    end

endmodule
