// -----------------------------------------------------------------------------
// refbuf_ctrl.sv: power-down and mode controller of the reference buffer
// -----------------------------------------------------------------------------

module refbuf_ctrl #(
    // Each count >= 1.5 x the worst time it covers x 50 MHz; rows hold each time to count / 75 MHz
    parameter int unsigned N        = 200,   // wake in normal mode
    parameter int unsigned N_LP     = 240,   // wake in low-power mode
    parameter int unsigned N_CHANGE = 75     // mode change while running, either direction
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic lp,
    output logic run,
    output logic lp_run,
    output logic ready
);

    localparam int unsigned LONGEST = (N > N_LP) ? ((N > N_CHANGE) ? N : N_CHANGE)
                                                 : ((N_LP > N_CHANGE) ? N_LP : N_CHANGE);
    localparam int unsigned WIDTH   = $clog2(LONGEST);

    logic             clear_n;
    logic [1:0]       en_sync;
    logic [1:0]       lp_sync;
    logic             change;
    logic [WIDTH-1:0] remaining;
    logic             done;

    // ---- clear
    // en low clears every register at once, so a glitch on en restarts the whole wake
    // instead of leaving the buffer running behind a stale count
    assign clear_n = rst_n & en;

    // ---- synchronisers
    // en's fall clears at once; its rise reaches run through both stages. lp fills its own
    // stages at the same edges, so a buffer woken with lp high wakes in low-power mode.
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            en_sync <= '0;
            lp_sync <= '0;
        end else begin
            en_sync <= {en_sync[0], 1'b1};
            lp_sync <= {lp_sync[0], lp};
        end
    end

    assign run    = en_sync[1];
    assign lp_run = lp_sync[1];

    // lp_run takes the other mode at the next edge
    assign change = lp_sync[1] ^ lp_sync[0];

    // ---- count
    // Until run rises the count of the mode that arrives with it is loaded. A change while
    // running drops ready at the edge that moves lp_run and counts N_CHANGE from there. A
    // change before ready with more than N_CHANGE still to go counts on, so that a change
    // early in a wake never cuts the wake short.
    // A clear pulse too short for every register can drop run alone; the count then
    // restarts at the next edge, and ready is gated by run until then.
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            remaining <= '0;
            done      <= 1'b0;
        end else if (!run) begin
            remaining <= lp_sync[0] ? WIDTH'(N_LP - 1) : WIDTH'(N - 1);
            done      <= 1'b0;
        end else if (change && (done || remaining < WIDTH'(N_CHANGE))) begin
            remaining <= WIDTH'(N_CHANGE - 1);
            done      <= 1'b0;
        end else if (!done) begin
            remaining <= remaining - 1'b1;
            done      <= (remaining == '0);
        end
    end

    assign ready = done & run;

endmodule
