// ---------------------------------------------------------------------------
// rx_deser.sv    slicer decisions regrouped from clk2g onto clk1g
// ---------------------------------------------------------------------------

module rx_deser (
    input  logic        clk2g,
    input  logic        clk1g,
    input  logic        rst_n,
    input  logic [23:0] d,
    output logic [47:0] dec,
    output logic [31:0] word,
    output logic        word_valid
);

    logic [23:0] capture;
    logic [23:0] held_early;
    logic [23:0] held_late;
    logic [1:0]  filled;
    logic [1:0]  held_filled;
    logic [47:0] dec_next;
    logic [31:0] word_next;

    // clk2g capture
    always_ff @(posedge clk2g)
        capture <= d;

    always_ff @(posedge clk2g) begin
        if (!rst_n)
            filled <= '0;
        else if (filled != 2'd2)
            filled <= filled + 2'd1;
    end

    // Captures and the fill count are held from the falling edge of clk2g,
    // so the clk1g registers see data that changes a quarter clk1g period
    // from their edge. Taken straight from the rising-edge flops, they would
    // hold against the clk2g edge that coincides with their own.
    always_ff @(negedge clk2g) begin
        held_early  <= held_late;
        held_late   <= capture;
        held_filled <= filled;
    end

    // pairing and Gray decode
    always_comb begin
        for (int s = 0; s < 6; s++) begin
            for (int k = 0; k < 4; k++) begin
                dec_next[8*s + k]     = held_early[4*s + k];
                dec_next[8*s + k + 4] = held_late[4*s + k];
            end
        end

        for (int j = 0; j < 16; j++) begin
            word_next[31 - 2*j] = dec_next[8*(3*(j % 2) + 1) + j/2];
            word_next[30 - 2*j] = dec_next[8*(3*(j % 2)) + j/2]
                                ^ dec_next[8*(3*(j % 2) + 2) + j/2];
        end
    end

    // clk1g output
    always_ff @(posedge clk1g)
        dec <= dec_next;

    always_ff @(posedge clk1g) begin
        if (!rst_n) begin
            word       <= '0;
            word_valid <= 1'b0;
        end else begin
            word       <= word_next;
            word_valid <= held_filled == 2'd2;
        end
    end

endmodule
