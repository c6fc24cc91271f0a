// ---------------------------------------------------------------------------
// macro_model_tb.sv: the model on the macro's pins, supplies and modes
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module macro_model_tb;

    real  vin  = 1.2;
    real  vout;
    logic run  = 1'b1;
    logic lp   = 1'b1;
    real  dvdd = 0.0;
    real  avdd = 3.3;
    real  avss = 0.0;
    int   failures = 0;

    refbuf_macro dut (
        .vin  (vin),
        .vout (vout),
        .run  (run),
        .lp   (lp),
        .dvdd (dvdd),
        .avdd (avdd),
        .avss (avss)
    );

    task automatic check(input bit condition, input string message);
        if (condition)
            $display("ok %s", message);
        else begin
            failures++;
            $display("FAIL %0.3f us: %s (vout %0.6f V, pd %b, lp %b)", $realtime / 1000.0, message,
                     vout, dut.pd, dut.lp_shifted);
        end
    endtask

    initial begin
        // ---- no DVDD: power-down and normal mode whatever RUN and LP say
        #10000;
        check(dut.pd === 1'b1, "without DVDD, RUN high gives PD high");
        check(dut.lp_shifted === 1'b0, "without DVDD, LP high gives normal mode");
        check(vout < 0.01, "without DVDD, VOUT stays at AVSS");

        // ---- DVDD up: the buffer wakes in low-power mode and settles
        dvdd = 1.2;
        #10000;
        check(dut.pd === 1'b0 && dut.lp_shifted === 1'b1, "with DVDD, RUN and LP pass");
        check(vout > 1.2 - 0.6e-3 && vout < 1.2 + 0.6e-3, "VOUT within 0.6 mV of VIN, low power");

        // ---- RUN low, then unknown: power-down
        run = 1'b0;
        #100;
        check(dut.pd === 1'b1, "RUN low gives PD high");
        run = 1'bx;
        #100;
        check(dut.pd !== 1'b0, "RUN at x never runs the buffer");

        // ---- AVSS lifted by 50 mV: VOUT follows VIN, normal mode
        avss = 0.05;
        avdd = 3.35;
        vin  = 1.25;
        lp   = 1'b0;
        run  = 1'b1;
        #10000;
        check(vout > 1.25 - 0.6e-3 && vout < 1.25 + 0.6e-3, "VOUT within 0.6 mV of VIN, AVSS at 50 mV");

        // ---- AVDD below its range: power-down
        avdd = 2.0;
        #100;
        check(dut.pd === 1'b1, "AVDD 1.95 V above AVSS gives PD high");

        $display("%0d failures", failures);
        $finish;
    end

endmodule
