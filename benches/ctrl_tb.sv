// -----------------------------------------------------------------------------
// ctrl_tb.sv: power-down controller around the buffer's model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module ctrl_tb;

    // ---- setting
    localparam real PERIOD_NS  = 20.0;     // 50 MHz, the stated maximum clock
    localparam real WAKE_US    = 2.10;     // worst wake on the extracted core (ss_hot)
    localparam real BAND_V     = 0.6e-3;   // half an LSB
    localparam real VIN_V      = 1.2;
    localparam real CLEAR_NS   = 1.0;      // the clear must act within this time
    localparam real GLITCH_NS  = 3.0;
    localparam real HOLD_NS    = 500.0;    // ready held and checked before the next case

    logic clk   = 1'b0;
    logic rst_n = 1'bx;
    logic en    = 1'bx;
    logic run;
    logic ready;
    real  vout;
    real  settled;

    int   failures = 0;
    bit   checking = 1'b0;
    bit   awake    = 1'b0;     // en and rst_n both high
    int   since_awake;         // rising edges since then
    int   since_run;           // rising edges after the one that raised run
    int   count;               // the controller's N
    realtime started;          // the wake began: en rose or the clear ended
    realtime outside = 0.0;    // VOUT last outside the band

    // ---- devices
    always #(PERIOD_NS / 2.0) clk = ~clk;

    refbuf_ctrl dut (
        .clk   (clk),
        .rst_n (rst_n),
        .en    (en),
        .run   (run),
        .ready (ready)
    );

    // The model's bias wake is set to the whole worst wake, so its VOUT settles later than the
    // transistors' at any corner: its own slew and settling come on top
    refbuf_rnm #(.bias_wake_us(WAKE_US)) buffer (
        .vin   (VIN_V),
        .iload (0.0),
        .pd    (!run),
        .vout  (vout)
    );

    // Awake from the start: its output is the settled value
    refbuf_rnm #(.bias_wake_us(WAKE_US)) reference (
        .vin   (VIN_V),
        .iload (0.0),
        .pd    (1'b0),
        .vout  (settled)
    );

    // ---- reporting
    task automatic fail(input string message);
        failures++;
        $display("FAIL %0.3f us: %s", $realtime / 1000.0, message);
    endtask

    // ---- expected sequence
    // run at the second rising edge after en and rst_n are both high, ready N edges later;
    // either input low clears both at once
    always @(en or rst_n) begin
        awake = (en === 1'b1) && (rst_n === 1'b1);
        if (!awake) begin
            since_awake = 0;
            since_run   = 0;
        end
    end

    always @(negedge awake) begin
        #(CLEAR_NS);
        if (checking && (run !== 1'b0 || ready !== 1'b0)) begin
            fail($sformatf("run %b, ready %b %0.1f ns after the clear", run, ready, CLEAR_NS));
        end
    end

    always @(posedge clk) begin
        if (awake) begin
            if (since_awake >= 2) begin
                since_run++;
            end
            since_awake++;
        end
        #(PERIOD_NS / 4.0);
        if (checking && awake) begin
            if (run !== (since_awake >= 2)) begin
                fail($sformatf("run %b at rising edge %0d after en", run, since_awake));
            end
            if (ready !== (since_run >= count)) begin
                fail($sformatf("ready %b at rising edge %0d of run", ready, since_run));
            end
        end
    end

    // ---- unknown outputs
    // Icarus 13 finds every concatenation unknown in $isunknown, so the parity is used
    always @(run or ready or posedge clk) begin
        if (checking && (^{run, ready}) === 1'bx) begin
            fail($sformatf("unknown output: run %b, ready %b", run, ready));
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

    // a fresh wake, stopped between edges halfway through the count
    task automatic wake_to_mid_count();
        en = 1'b0;
        cycles(10);
        raise_en();
        cycles(count / 2);
        #(PERIOD_NS / 3.0);
    endtask

    task automatic await_ready(input string name);
        fork
            wait (ready === 1'b1);
            cycles(count + 8);
        join_any
        disable fork;
        if (ready !== 1'b1) begin
            fail({name, ": no ready"});
        end else if (distance(vout, settled) <= BAND_V) begin
            $display("%s: ready %0.3f us after the wake began, VOUT in the band for %0.3f us",
                     name, ($realtime - started) / 1000.0, ($realtime - outside) / 1000.0);
        end else begin
            $display("%s: ready %0.3f us after the wake began, VOUT out of the band", name,
                     ($realtime - started) / 1000.0);
        end
    endtask

    // ---- cases
    initial begin
        count = dut.N;
        $display("ctrl: count %0d, clock %0.1f MHz, model wake %0.2f us", count,
                 1e3 / PERIOD_NS, WAKE_US);

        // reset test: both inputs unknown at power-up, then rst_n low with en still unknown
        #(CLEAR_NS);
        rst_n = 1'b0;
        #(CLEAR_NS);
        checking = 1'b1;
        if (run !== 1'b0 || ready !== 1'b0) begin
            fail($sformatf("in reset with en unknown: run %b, ready %b", run, ready));
        end
        cycles(3);
        en = 1'b0;
        #(PERIOD_NS / 3.0);
        rst_n = 1'b1;
        cycles(4);
        if (run !== 1'b0 || ready !== 1'b0) begin
            fail($sformatf("out of reset with en low: run %b, ready %b", run, ready));
        end

        // wake
        raise_en();
        await_ready("wake");
        #(HOLD_NS);

        // en dropped mid-count
        wake_to_mid_count();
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
        wake_to_mid_count();
        rst_n = 1'b0;
        cycles(2);
        #(PERIOD_NS / 5.0);
        rst_n = 1'b1;
        started = $realtime;
        await_ready("reset mid-count");
        #(HOLD_NS);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
