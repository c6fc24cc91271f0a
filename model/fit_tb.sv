// ---------------------------------------------------------------------------
// fit_tb.sv: kick, VIN step and wake on the model
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

`ifndef REFBUF_RNM_PARAMETERS
`define REFBUF_RNM_PARAMETERS
`endif

module fit_tb #(
    parameter real step_ns     = 0.1,
    parameter bit  lp_mode     = 1'b0,

    // ---- kick, as benches/kick.sp: switch conductance with its source at 0 V and 1.2 V
    parameter real vdd_v       = 3.3,
    parameter real cap_pf      = 1.0,
    parameter real g0_s        = 7.16e-3,
    parameter real g12_s       = 4.342e-3,
    parameter real t1_ns       = 2000.0,
    parameter real off_ns      = 3500.0,
    parameter real t2_ns       = 5000.0,
    parameter real precharge_ns = 3600.0,
    parameter real kick_end_ns = 6600.0,

    // ---- VIN step, 2 ns edges
    parameter real vin_high    = 1.2,
    parameter real vin_low     = 0.7,
    parameter real down_ns     = 1000.0,
    parameter real up_ns       = 2000.0,
    parameter real step_end_ns = 3000.0,

    // ---- wake: PD falls at the middle of the transistors' 2 ns edge
    parameter real fall_ns     = 2001.0,
    parameter real wake_end_ns = 42001.0
);

    string  kind;
    string  path;
    bit     kick;
    real    vin   = vin_high;
    real    iload;
    real    vout;
    logic   pd    = 1'b0;
    logic   lp    = lp_mode;
    integer out   = 0;
    integer count = 0;

    refbuf_rnm #(`REFBUF_RNM_PARAMETERS) dut (.vin(vin), .iload(iload), .pd(pd), .lp(lp), .vout(vout));

    // ---- kick capacitor and its switch, conductance k (VG - VS - VT)
    // The switch's RC is shorter than a step, so each step moves the charge that the RC moves
    // in that time with VOUT held, which stays stable.
    localparam real cap = cap_pf * 1e-12;
    localparam real h   = step_ns * 1e-9;
    localparam real k   = (g0_s - g12_s) / 1.2;
    localparam real vt  = vdd_v - g0_s / k;

    real vck = 0.0;
    real g   = 0.0;
    real vg, vs, t;

    assign iload = kick ? (vout - vck) * (1.0 - $exp(-g * h / cap)) * cap / h : 0.0;

    // gate on over 2 ns at t1, off over 2 ns at off, on again at t2
    function automatic real gate(input real t);
        if (t < t1_ns) return 0.0;
        if (t < t1_ns + 2.0) return vdd_v * (t - t1_ns) / 2.0;
        if (t < off_ns) return vdd_v;
        if (t < off_ns + 2.0) return vdd_v * (off_ns + 2.0 - t) / 2.0;
        if (t < t2_ns) return 0.0;
        if (t < t2_ns + 2.0) return vdd_v * (t - t2_ns) / 2.0;
        return vdd_v;
    endfunction

    function automatic real source(input real t);
        if (t < down_ns) return vin_high;
        if (t < down_ns + 2.0) return vin_high - (vin_high - vin_low) * (t - down_ns) / 2.0;
        if (t < up_ns) return vin_low;
        if (t < up_ns + 2.0) return vin_low + (vin_high - vin_low) * (t - up_ns) / 2.0;
        return vin_high;
    endfunction

    // ---- stimulus, one line `t vout` a step (a nanosecond in the wake)
    always #(step_ns) begin
        t = $realtime;
        if (kick) begin
            vg = gate(t);
            vs = vout < vck ? vout : vck;
            g <= vg - vs > vt ? k * (vg - vs - vt) : 0.0;

            // precharged to 2.4 V before the second kick
            if (t > precharge_ns && t < t2_ns) vck <= 2.4;
            else vck <= vck + h * iload / cap;
            $fdisplay(out, "%.4f %.12e", t, vout);
        end else if (kind == "step") begin
            vin <= source(t);
            $fdisplay(out, "%.4f %.12e", t, vout);
        end else begin
            pd <= t < fall_ns;
            count = count + 1;
            if (count % 10 == 0) $fdisplay(out, "%.4f %.12e", t, vout);
        end
    end

    initial begin
        if (!$value$plusargs("kind=%s", kind) || !$value$plusargs("out=%s", path)) begin
            $fatal(1, "usage: +kind=kick|step|wake +out=FILE");
        end
        if (kind != "kick" && kind != "step" && kind != "wake") begin
            $fatal(1, "no testbench of kind %s", kind);
        end
        kick = kind == "kick";
        pd   = kind == "wake";
        out  = $fopen(path, "w");
        if (kick) #(kick_end_ns);
        else if (kind == "step") #(step_end_ns);
        else #(wake_end_ns);
        $fclose(out);
        $finish;
    end

endmodule
