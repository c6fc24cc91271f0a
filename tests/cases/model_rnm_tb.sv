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
    logic   lp    = 1'b0;
    integer out   = 0;
    string  scenario;
    string  path;

    // A0 10000, A2 1000, second pole and zero far above the GBW, M6 far from cut-off,
    // its quiescent point at VOUT = 1 V; LP the same loop at twice the GBW, waking in 2 us,
// mode changes back in the band 1.5 us (lp rising) and 2.5 us (lp falling) after the edge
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
        .a0_db_lp         (80.0),
        .a2_db_lp         (60.0),
        .gbw_mhz_lp       (2.0 * gbw_mhz),
        .p2_mhz_lp        (500.0),
        .zero_mhz_lp      (1.0e6),
        .cc_pf_lp         (1.0),
        .cl_pf_lp         (5.0),
        .slew_up_vus_lp   (10.0),
        .slew_down_vus_lp (5.0),
        .i6_ua_lp         (10000.0),
        .vq_v_lp          (1.0),
        .vos_mv_lp        (1.0),
        .wake_lp_us       (2.0),
        .change_up_us     (2.5),
        .change_down_us   (1.5),
        .change_mv        (10.0),
        .band_mv          (0.6),
        .rpd_kohm         (100.0),
        .step_ns          (0.1)
    ) dut (.vin(vin), .iload(iload), .pd(pd), .lp(lp), .vout(vout));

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

        // ---- 1 mV step on VIN at 2 us in LP
        else if (scenario == "step_lp") begin
            lp = 1'b1;
            #2000 vin = 1.001;
            #4000;
        end

        // ---- power-down in LP from 1 us to 4 us
        else if (scenario == "power_lp") begin
            lp = 1'b1;
            #1000 pd = 1'b1;
            #3000 pd = 1'b0;
            #6000;
        end

        // ---- into LP at 2 us, back to normal at 6 us, running
        else if (scenario == "change") begin
            #2000 lp = 1'b1;
            #4000 lp = 1'b0;
            #4000;
        end

        // ---- LP unknown from 1 us
        else if (scenario == "unknown_lp") begin
            #1000 lp = 1'bx;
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
