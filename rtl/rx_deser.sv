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

    logic [23:0] capture_early;
    logic [23:0] capture_late;
    logic [1:0]  filled;
    logic [47:0] dec_next;
    logic [31:0] word_next;

    // clk2g capture
    always_ff @(posedge clk2g or negedge rst_n) begin
        if (!rst_n) begin
            capture_early <= '0;
            capture_late  <= '0;
            filled        <= '0;
        end else begin
            capture_early <= capture_late;
            capture_late  <= d;
            if (filled != 2'd2)
                filled <= filled + 2'd1;
        end
    end

    // pairing and Gray decode
    always_comb begin
        for (int s = 0; s < 6; s++) begin
            for (int k = 0; k < 4; k++) begin
                dec_next[8*s + k]     = capture_early[4*s + k];
                dec_next[8*s + k + 4] = capture_late[4*s + k];
            end
        end

        for (int j = 0; j < 16; j++) begin
            word_next[31 - 2*j] = dec_next[8*(3*(j % 2) + 1) + j/2];
            word_next[30 - 2*j] = dec_next[8*(3*(j % 2)) + j/2]
                                ^ dec_next[8*(3*(j % 2) + 2) + j/2];
        end
    end

    // clk1g output
    always_ff @(posedge clk1g or negedge rst_n) begin
        if (!rst_n) begin
            dec        <= '0;
            word       <= '0;
            word_valid <= 1'b0;
        end else begin
            dec        <= dec_next;
            word       <= word_next;
            word_valid <= filled == 2'd2;
        end
    end

endmodule
