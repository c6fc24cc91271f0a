// ---------------------------------------------------------------------------
// refbuf_macro.sv: real-number model on the macro's pins
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module refbuf_macro #(
    // ---- supplies: below these the level shifters hold power-down and normal mode
    parameter real dvdd_min_v = 0.6,
    parameter real avdd_min_v = 2.7
) (
    input  real  vin,
    output real  vout,
    input  logic run,
    input  logic lp,
    input  real  dvdd,
    input  real  avdd,
    input  real  avss
);

    // The CDAC's current out of VOUT has no pin of its own: a testbench sets it here
    // (dut.iload = ...), in amperes.
    real iload = 0.0;

    // ---- level shifters
    // Without DVDD both shifters default to their safe side, PD high and LP low. An unknown
    // RUN gives an unknown PD, which the buffer treats as power-down.
    logic dvdd_on, avdd_on;
    logic pd, lp_shifted;

    always_comb begin
        dvdd_on    = (dvdd - avss) >= dvdd_min_v;
        avdd_on    = (avdd - avss) >= avdd_min_v;
        pd         = (dvdd_on && avdd_on) ? ~run : 1'b1;
        lp_shifted = dvdd_on ? lp : 1'b0;
    end

    // ---- buffer, referred to AVSS
    real vin_avss, vout_avss;

    assign vin_avss = vin - avss;

    refbuf_rnm buffer (
        .vin   (vin_avss),
        .iload (iload),
        .pd    (pd),
        .lp    (lp_shifted),
        .vout  (vout_avss)
    );

    assign vout = vout_avss + avss;

endmodule
