// ---------------------------------------------------------------------------
// long_record_tb.sv: 10-bit SAR conversions of a ramp on the model
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

`ifndef REFBUF_RNM_PARAMETERS
`define REFBUF_RNM_PARAMETERS
`endif

module long_record_tb #(
    parameter real    vdd_v      = 3.3,
    parameter real    cap_pf     = 1.0026,
    parameter real    g0_s       = 7.160e-3,     // kick switch on, source at 0 V
    parameter real    g12_s      = 4.342e-3,     // source at 1.2 V
    parameter integer first_code = 0,
    parameter integer last_code  = 1023
);

    // ---- timing in steps of 0.1 ns: slots of 400 ns, a sample slot and ten trials
    localparam real    step_ns = 0.1;
    localparam integer slot    = 4000;
    localparam integer slots   = 11;
    localparam integer rise    = 20;             // connecting edge from 2 ns to 4 ns
    localparam integer ramp    = 20;
    localparam integer charge  = 2000;           // idle capacitor precharged mid-slot
    localparam integer decide  = 3990;           // 1 ns before the slot ends

    real  vin = 1.2;
    real  iload;
    real  vout;
    logic pd  = 1'b0;
    logic lp  = 1'b0;

    refbuf_rnm #(`REFBUF_RNM_PARAMETERS) dut (.vin(vin), .iload(iload), .pd(pd), .lp(lp), .vout(vout));

    // ---- kick capacitors A (trials 0 2 4 6 8) and B (1 3 5 7 9), as benches/conversion.sp
    localparam real cap = cap_pf * 1e-12;
    localparam real h   = step_ns * 1e-9;
    localparam real k   = (g0_s - g12_s) / 1.2;  // switch conductance k (VG - VS - VT)
    localparam real vt  = vdd_v - g0_s / k;

    real va = 0.0, vb = 0.0, ga = 0.0, gb = 0.0;
    real ia, ib;

    // charge that each switch's RC moves in one step with VOUT held
    assign ia    = ga > 0.0 ? (vout - va) * (1.0 - $exp(-ga * h / cap)) * cap / h : 0.0;
    assign ib    = gb > 0.0 ? (vout - vb) * (1.0 - $exp(-gb * h / cap)) * cap / h : 0.0;
    assign iload = ia + ib;

    // ---- sequence and decisions
    integer n = 0;
    integer out;
    integer number, phase, tick, code, trial, next;
    integer result, tried, decision, ideal, outside;
    bit     a_on, b_on, a_off, b_off;
    real    gate_a, gate_b, source, settled, reference, sample, va_next, vb_next;

    initial begin
        out = $fopen("decisions.txt", "w");
        $fdisplay(out, "# code trial decision ideal error_v settle_ns");
    end

    always #(step_ns) begin
        n      = n + 1;
        number = n / slot;
        phase  = number % slots;
        tick   = n % slot;
        code   = first_code + number / slots;

        if (code > last_code) begin
            $fclose(out);
            $display("long_record: %0d conversions", last_code - first_code + 1);
            $finish;
        end

        // A connects in phases 1 3 5 7 9 and B in 2 4 6 8 10; each opens in the next slot's
        // first 2 ns
        a_on  = phase % 2 == 1;
        b_on  = phase % 2 == 0 && phase >= 2;
        a_off = phase % 2 == 0 && phase >= 2;
        b_off = phase % 2 == 1 && phase >= 3 || phase == 0;
        gate_a = a_on ? (tick >= rise + ramp ? vdd_v : tick >= rise ? vdd_v * (tick - rise) / ramp : 0.0)
                      : (a_off && tick < ramp ? vdd_v * (ramp - tick) / ramp : 0.0);
        gate_b = b_on ? (tick >= rise + ramp ? vdd_v : tick >= rise ? vdd_v * (tick - rise) / ramp : 0.0)
                      : (b_off && tick < ramp ? vdd_v * (ramp - tick) / ramp : 0.0);
        source = vout < va ? vout : va;
        ga <= gate_a - source > vt ? k * (gate_a - source - vt) : 0.0;
        source = vout < vb ? vout : vb;
        gb <= gate_b - source > vt ? k * (gate_b - source - vt) : 0.0;

        // each capacitor follows its switch; while idle it takes its next trial's level,
        // 2.4 V for a 1 in the code and AVSS for a 0
        va_next = va + h * ia / cap;
        vb_next = vb + h * ib / cap;
        if (tick == charge && phase % 2 == 0) begin
            next    = phase <= 8 ? code : code + 1;
            trial   = phase <= 8 ? phase : 0;
            va_next = next[9 - trial] ? 2.4 : 0.0;
        end
        if (tick == charge && (phase % 2 == 1 || phase == 0)) begin
            trial   = phase == 0 ? 1 : phase;
            vb_next = code[9 - trial] ? 2.4 : 0.0;
        end
        va <= va_next;
        vb <= vb_next;

        // settled reference 1 ns before the first trial; the input at mid-code
        if (phase == 0 && tick == decide) begin
            settled = vout;
            if (code == first_code) reference = vout;
            sample = (code + 0.5) / 1024.0 * reference;
            result = 0;
        end

        // last step of the trial outside +-0.6 mV of the settled value
        if (tick == 0) outside = -1;
        if (phase >= 1 && (vout - settled > 0.6e-3 || settled - vout > 0.6e-3)) outside = tick;

        // decision of trial phase - 1, against VOUT now and against the settled value; the
        // settling time counts from the connecting edge
        if (phase >= 1 && tick == decide) begin
            trial    = phase - 1;
            tried    = result | (1 << (9 - trial));
            decision = sample >= tried / 1024.0 * vout;
            ideal    = sample >= tried / 1024.0 * settled;
            if (decision) result = tried;
            $fdisplay(out, "%0d %0d %0d %0d %.6e %.1f", code, trial, decision, ideal, vout - settled,
                      outside < 0 ? 0.0 : (outside + 1 - rise) * step_ns);
        end
    end

endmodule
