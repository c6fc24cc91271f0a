// -----------------------------------------------------------------------------
// refbuf_ctrl.sv: power-down controller of the reference buffer
// -----------------------------------------------------------------------------

module refbuf_ctrl #(
    // N >= 1.5 x worst wake x fastest clock; the wake row is held to N / (1.5 x 50 MHz)
    parameter int unsigned N = 200
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic run,
    output logic ready
);

    localparam int unsigned WIDTH = $clog2(N + 1);

    logic             clear_n;
    logic [1:0]       sync;
    logic [WIDTH-1:0] count;
    logic             done;

    // ---- clear
    // en low clears every register at once, so a glitch on en restarts the whole wake
    // instead of leaving the buffer running behind a stale count
    assign clear_n = rst_n & en;

    // ---- synchroniser
    // en's fall clears at once; its rise reaches run through both stages
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            sync <= '0;
        end else begin
            sync <= {sync[0], 1'b1};
        end
    end

    assign run = sync[1];

    // ---- count
    // A clear pulse too short for every register can drop run alone; the count then restarts
    // at the next edge, and ready is gated by run until then
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            count <= '0;
            done  <= 1'b0;
        end else if (!run) begin
            count <= '0;
            done  <= 1'b0;
        end else if (!done) begin
            count <= count + 1'b1;
            done  <= (count == WIDTH'(N - 1));
        end
    end

    assign ready = done & run;

endmodule
