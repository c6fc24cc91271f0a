// ---------------------------------------------------------------------------
// model_rnm_tb.sv: known stimuli on the real-number model
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_rnm_tb #(
    parameter real gbw_mhz = 1.0
);
    real    vin   = 1.0;
    real    iload = 0.0;
    real    vout;
    logic   pd    = 1'b0;
    integer out   = 0;
    string  scenario;
    string  path;

    // A0 10000, A2 1000, second pole and zero far above the GBW, M6 far from cut-off,
    // its quiescent point at VOUT = 1 V
    refbuf_rnm #(
        .a0_db         (80.0),
        .a2_db         (60.0),
        .gbw_mhz       (gbw_mhz),
        .p2_mhz        (500.0),
        .zero_mhz      (1.0e6),
        .cc_pf         (1.0),
        .cl_pf         (5.0),
        .slew_up_vus   (10.0),
        .slew_down_vus (5.0),
        .i6_ua         (10000.0),
        .vq_v          (1.0),
        .vos_mv        (1.0),
        .bias_wake_us  (1.0),
        .rpd_kohm      (100.0),
        .step_ns       (0.1)
    ) dut (.vin(vin), .iload(iload), .pd(pd), .vout(vout));

    always #1.0 if (out != 0) $fdisplay(out, "%.3f %.12e", $realtime, vout);

    initial begin
        if (!$value$plusargs("scenario=%s", scenario) || !$value$plusargs("out=%s", path)) begin
            $display("usage: +scenario=NAME +out=FILE");
            $finish;
        end
        out = $fopen(path, "w");
        // ---- 1 mV step on VIN at 2 us
        if (scenario == "step") begin
            #2000 vin = 1.001;
            #4000;
        end

        // ---- 10 uA drawn from VOUT from 2 us
        else if (scenario == "load") begin
            #2000 iload = 10e-6;
            #4000;
        end

        // ---- 0.8 V down at 2 us, up at 4 us
        else if (scenario == "slew") begin
            #2000 vin = 0.2;
            #2000 vin = 1.0;
            #2000;
        end

        // ---- power-down from 1 us to 4 us
        else if (scenario == "power") begin
            #1000 pd = 1'b1;
            #3000 pd = 1'b0;
            #6000;
        end

        // ---- PD unknown from 1 us
        else if (scenario == "unknown") begin
            #1000 pd = 1'bx;
            #3000;
        end

        else begin
            $display("unknown scenario %s", scenario);
        end
        $fclose(out);
        out = 0;
        $finish;
    end
endmodule
