// -----------------------------------------------------------------------------
// ctrl_tb.sv: power-down controller around the buffer's model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module ctrl_tb;

    // ---- setting
    // Times are the worst on the extracted core over the corners, from the analog benches
    localparam real PERIOD_NS      = 20.0;     // 50 MHz, the stated maximum clock
    localparam real WAKE_US        = 2.30;     // wake in normal mode (wake, ss_hot)
    localparam real WAKE_LP_US     = 2.56;     // wake in low-power mode (wake at lp = 1, ss_cold)
    localparam real CHANGE_UP_US   = 0.48;     // low power to normal while running (lp_change, ss_hot)
    localparam real CHANGE_DOWN_US = 0.60;     // normal to low power while running (lp_change, ss_hot)
    localparam real BAND_V         = 0.6e-3;   // half an LSB
    localparam real VIN_V          = 1.2;
    localparam real CLEAR_NS       = 1.0;      // the clear must act within this time
    localparam real GLITCH_NS      = 3.0;
    localparam real HOLD_NS        = 500.0;    // ready held and checked before the next case

    logic clk   = 1'b0;
    logic rst_n = 1'bx;
    logic en    = 1'bx;
    logic lp    = 1'bx;
    logic run;
    logic lp_run;
    logic ready;
    real  vout;
    real  settled_normal;
    real  settled_lp;
    real  settled;

    int   failures = 0;
    bit   checking = 1'b0;
    bit   awake    = 1'b0;     // en and rst_n both high
    int   since_awake;         // rising edges since then
    int   left;                // rising edges still to come before ready
    bit   [1:0] lp_stage;      // the synchroniser as expected
    bit   expect_run;
    bit   expect_lp;
    int   count;               // the controller's N
    int   count_lp;            // N_LP
    int   count_change;        // N_CHANGE
    realtime started;          // the wake or the change began
    realtime outside = 0.0;    // VOUT last outside the band
    realtime changed = -1e12;  // lp_run's last edge
    real  recovery_ns = 0.0;   // the recovery that its direction takes

    // ---- devices
    always #(PERIOD_NS / 2.0) clk = ~clk;

    refbuf_ctrl dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .en     (en),
        .lp     (lp),
        .run    (run),
        .lp_run (lp_run),
        .ready  (ready)
    );

    // The model's wake and recovery times are set to the worst on the transistors, so its VOUT
    // settles later than theirs at any corner: its own slew and settling come on top
    refbuf_rnm #(
        .bias_wake_us   (WAKE_US),
        .wake_lp_us     (WAKE_LP_US),
        .change_up_us   (CHANGE_UP_US),
        .change_down_us (CHANGE_DOWN_US)
    ) buffer (
        .vin   (VIN_V),
        .iload (0.0),
        .pd    (!run),
        .lp    (lp_run),
        .vout  (vout)
    );

    // Awake from the start, one in each mode that never changes: their outputs are the
    // settled values
    refbuf_rnm #(
        .bias_wake_us   (WAKE_US),
        .wake_lp_us     (WAKE_LP_US),
        .change_up_us   (CHANGE_UP_US),
        .change_down_us (CHANGE_DOWN_US)
    ) reference_normal (
        .vin   (VIN_V),
        .iload (0.0),
        .pd    (1'b0),
        .lp    (1'b0),
        .vout  (settled_normal)
    );

    refbuf_rnm #(
        .bias_wake_us   (WAKE_US),
        .wake_lp_us     (WAKE_LP_US),
        .change_up_us   (CHANGE_UP_US),
        .change_down_us (CHANGE_DOWN_US)
    ) reference_lp (
        .vin   (VIN_V),
        .iload (0.0),
        .pd    (1'b0),
        .lp    (1'b1),
        .vout  (settled_lp)
    );

    always @(settled_normal or settled_lp or lp_run) begin
        settled = (lp_run === 1'b1) ? settled_lp : settled_normal;
    end

    // ---- reporting
    task automatic fail(input string message);
        failures++;
        $display("FAIL %0.3f us: %s", $realtime / 1000.0, message);
    endtask

    // ---- expected sequence
    // run and lp_run at the second rising edge after en and rst_n are both high; ready N or
    // N_LP edges after run, by the mode that came with it; a later move of lp_run drops it
    // for the larger of N_CHANGE and the edges still to go; either input low clears all
    // three at once
    always @(en or rst_n) begin
        awake = (en === 1'b1) && (rst_n === 1'b1);
        if (!awake) begin
            since_awake = 0;
            left        = 0;
            lp_stage    = 2'b00;
            expect_run  = 1'b0;
            expect_lp   = 1'b0;
        end
    end

    always @(negedge awake) begin
        #(CLEAR_NS);
        if (checking && (run !== 1'b0 || lp_run !== 1'b0 || ready !== 1'b0)) begin
            fail($sformatf("run %b, lp_run %b, ready %b %0.1f ns after the clear", run, lp_run,
                           ready, CLEAR_NS));
        end
    end

    always @(posedge clk) begin
        if (awake) begin
            bit was_run;
            bit was_lp;
            was_run  = expect_run;
            was_lp   = expect_lp;
            since_awake++;
            lp_stage   = {lp_stage[0], lp === 1'b1};
            expect_run = since_awake >= 2;
            expect_lp  = lp_stage[1];
            if (expect_run && !was_run) begin
                left = expect_lp ? count_lp : count;
            end else if (expect_run && expect_lp != was_lp) begin
                left = left - 1 > count_change ? left - 1 : count_change;
            end else if (expect_run && left > 0) begin
                left--;
            end
        end
        #(PERIOD_NS / 4.0);
        if (checking && awake) begin
            if (run !== expect_run) begin
                fail($sformatf("run %b at rising edge %0d after en", run, since_awake));
            end
            if (lp_run !== expect_lp) begin
                fail($sformatf("lp_run %b at rising edge %0d after en, %b expected", lp_run,
                               since_awake, expect_lp));
            end
            if (ready !== (expect_run && left == 0)) begin
                fail($sformatf("ready %b at rising edge %0d after en, %0d edges before its rise",
                               ready, since_awake, left));
            end
        end
    end

    // ---- unknown outputs
    // Icarus 13 finds every concatenation unknown in $isunknown, so the parity is used
    always @(run or lp_run or ready or posedge clk) begin
        if (checking && (^{run, lp_run, ready}) === 1'bx) begin
            fail($sformatf("unknown output: run %b, lp_run %b, ready %b", run, lp_run, ready));
        end
    end

    // ---- early ready
    function automatic real distance(input real a, input real b);
        return a > b ? a - b : b - a;
    endfunction

    always @(vout or settled or posedge clk) begin
        if (!(distance(vout, settled) <= BAND_V)) begin
            outside = $realtime;
        end
    end

    always @(posedge ready or posedge clk) begin
        if (checking && ready === 1'b1 && !(distance(vout, settled) <= BAND_V)) begin
            fail($sformatf("ready while VOUT is %0.3f mV from its settled value",
                           (vout - settled) * 1e3));
            wait (ready !== 1'b1);
        end
    end

    // A ready inside a mode change's recovery is early, whatever the model's VOUT does
    always @(lp_run) begin
        if (run === 1'b1 && (lp_run === 1'b0 || lp_run === 1'b1)) begin
            changed     = $realtime;
            recovery_ns = 1e3 * (lp_run ? CHANGE_DOWN_US : CHANGE_UP_US);
        end
    end

    always @(posedge ready or posedge clk) begin
        if (checking && ready === 1'b1 && $realtime - changed < recovery_ns) begin
            fail($sformatf("ready %0.3f us after lp_run moved, inside its %0.3f us recovery",
                           ($realtime - changed) / 1000.0, recovery_ns / 1000.0));
            wait (ready !== 1'b1);
        end
    end

    // ---- steps
    task automatic cycles(input int n);
        repeat (n) @(posedge clk);
    endtask

    // en rises a quarter period after a rising edge
    task automatic raise_en();
        @(posedge clk);
        #(PERIOD_NS / 4.0);
        en = 1'b1;
        started = $realtime;
    endtask

    // A short low pulse on en, a third of a period after a rising edge
    task automatic glitch_en();
        @(posedge clk);
        #(PERIOD_NS / 3.0);
        en = 1'b0;
        #(GLITCH_NS);
        en = 1'b1;
        started = $realtime;
    endtask

    // lp moves a third of a period after a rising edge
    task automatic set_lp(input logic level);
        @(posedge clk);
        #(PERIOD_NS / 3.0);
        lp = level;
        started = $realtime;
    endtask

    // a fresh wake in the given mode, stopped between edges halfway through the count
    task automatic wake_to_mid_count(input logic level);
        en = 1'b0;
        lp = level;
        cycles(10);
        raise_en();
        cycles((level ? count_lp : count) / 2);
        #(PERIOD_NS / 3.0);
    endtask

    // after lp moved with ready high: ready falls once the synchroniser passes it on
    task automatic await_drop(input string name);
        fork
            wait (ready !== 1'b1);
            cycles(4);
        join_any
        disable fork;
        if (ready === 1'b1) begin
            fail({name, ": ready stayed high"});
        end
    endtask

    task automatic await_ready(input string name);
        fork
            wait (ready === 1'b1);
            cycles(count + count_lp + 2 * count_change + 8);
        join_any
        disable fork;
        if (ready !== 1'b1) begin
            fail({name, ": no ready"});
        end else if (distance(vout, settled) <= BAND_V) begin
            $display("%s: ready %0.3f us after the wake or change began, VOUT in the band for %0.3f us",
                     name, ($realtime - started) / 1000.0, ($realtime - outside) / 1000.0);
        end else begin
            $display("%s: ready %0.3f us after the wake or change began, VOUT out of the band",
                     name, ($realtime - started) / 1000.0);
        end
    endtask

    // ---- cases
    initial begin
        count        = dut.N;
        count_lp     = dut.N_LP;
        count_change = dut.N_CHANGE;
        $display("ctrl: counts %0d, %0d in low power, %0d for a change; clock %0.1f MHz",
                 count, count_lp, count_change, 1e3 / PERIOD_NS);
        $display("ctrl: model wake %0.2f us, %0.2f us in low power; recovery %0.2f us up, %0.2f us down",
                 WAKE_US, WAKE_LP_US, CHANGE_UP_US, CHANGE_DOWN_US);

        // reset test: every input unknown at power-up, then rst_n low with en and lp still unknown
        #(CLEAR_NS);
        rst_n = 1'b0;
        #(CLEAR_NS);
        checking = 1'b1;
        if (run !== 1'b0 || lp_run !== 1'b0 || ready !== 1'b0) begin
            fail($sformatf("in reset with en and lp unknown: run %b, lp_run %b, ready %b", run,
                           lp_run, ready));
        end
        cycles(3);
        en = 1'b0;
        lp = 1'b0;
        #(PERIOD_NS / 3.0);
        rst_n = 1'b1;
        cycles(4);
        if (run !== 1'b0 || lp_run !== 1'b0 || ready !== 1'b0) begin
            fail($sformatf("out of reset with en low: run %b, lp_run %b, ready %b", run, lp_run,
                           ready));
        end

        // wake
        raise_en();
        await_ready("wake");
        #(HOLD_NS);

        // en dropped mid-count
        wake_to_mid_count(1'b0);
        en = 1'b0;
        cycles(3);
        raise_en();
        await_ready("en dropped mid-count");
        #(HOLD_NS);

        // glitch on en once ready, and mid-count
        glitch_en();
        await_ready("glitch once ready");
        #(HOLD_NS);
        en = 1'b0;
        cycles(10);
        raise_en();
        cycles(count / 3);
        glitch_en();
        await_ready("glitch mid-count");
        #(HOLD_NS);

        // reset mid-count, en held high
        wake_to_mid_count(1'b0);
        rst_n = 1'b0;
        cycles(2);
        #(PERIOD_NS / 5.0);
        rst_n = 1'b1;
        started = $realtime;
        await_ready("reset mid-count");
        #(HOLD_NS);

        // mode changes while running, each way
        set_lp(1'b1);
        await_drop("normal to low power");
        await_ready("normal to low power");
        #(HOLD_NS);
        set_lp(1'b0);
        await_drop("low power to normal");
        await_ready("low power to normal");
        #(HOLD_NS);

        // wake in low power, with a clear mid-count
        en = 1'b0;
        lp = 1'b1;
        cycles(10);
        raise_en();
        await_ready("wake in low power");
        #(HOLD_NS);
        wake_to_mid_count(1'b1);
        en = 1'b0;
        cycles(3);
        raise_en();
        await_ready("low power, en dropped mid-count");
        #(HOLD_NS);

        // lp raised early in a wake: 15 ns after en, which rises 5 ns before an edge, so lp_run
        // moves one edge after run; then 65 ns after run, between its third and fourth edges
        en = 1'b0;
        lp = 1'b0;
        cycles(10);
        #(PERIOD_NS * 3.0 / 4.0);
        en = 1'b1;
        started = $realtime;
        #(15.0);
        lp = 1'b1;
        await_ready("lp raised 15 ns after en");
        #(HOLD_NS);
        en = 1'b0;
        lp = 1'b0;
        cycles(10);
        raise_en();
        @(posedge run);
        #(65.0);
        lp = 1'b1;
        await_ready("lp raised 65 ns after run");
        #(HOLD_NS);

        // mode changes mid-count: during a wake, and during a change
        wake_to_mid_count(1'b0);
        lp = 1'b1;
        started = $realtime;
        await_ready("change during the wake");
        #(HOLD_NS);
        set_lp(1'b0);
        cycles(count_change / 2);
        set_lp(1'b1);
        await_ready("change during a change");
        #(HOLD_NS);

        // a pulse on lp one period long, and en dropped in low power
        set_lp(1'b0);
        #(PERIOD_NS);
        lp = 1'b1;
        await_drop("pulse on lp");
        await_ready("pulse on lp");
        #(HOLD_NS);
        en = 1'b0;
        cycles(4);
        lp = 1'b0;

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
