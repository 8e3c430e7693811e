// ---------------------------------------------------------------------------
// reset_sync.sv    reset release retimed onto clk1g
// ---------------------------------------------------------------------------

module reset_sync (
    input  logic clk,
    input  logic rst_n,
    output logic sync_rst_n
);

    logic [1:0] stage;

    // Reset is asserted at once and released through two flops. rst_n also
    // releases the divider, whose first clock edge can follow within about
    // 40 ps, far sooner than a reset tree reaches every register.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            stage <= '0;
        else
            stage <= {stage[0], 1'b1};
    end

    assign sync_rst_n = stage[1];

endmodule
