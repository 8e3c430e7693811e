// ---------------------------------------------------------------------------
// reset_tb.sv    unknown output bits of rx_logic through reset
// ---------------------------------------------------------------------------

`timescale 1ps / 100fs

module reset_tb;

    localparam int  RUN_CYCLES     = 3;
    localparam int  RESET_CYCLES   = 20;
    localparam int  OBSERVE_CYCLES = 40;
    localparam real CLK0B_HALF     = 62.5;
    localparam real CLK1G_DELAY    = 25.0;
    localparam real SAMPLE_DELAY   = 10.0;
    localparam real FLIP_DELAY     = 100300.0;

    localparam int RUNNING  = 0;
    localparam int HELD     = 1;
    localparam int RELEASED = 2;
    localparam int CLOCKED  = 3;

    logic        clk0b     = 1'b1;
    logic        rst_n     = 1'b1;
    logic        count_a   = 1'b0;
    logic        count_b   = 1'b0;
    logic        toggle    = 1'b0;
    logic        clk2g;
    logic        clk1g;
    logic [23:0] d         = 24'h000001;
    logic [4:0]  reg_addr  = '0;
    logic        reg_write = 1'b0;
    logic [31:0] reg_wdata = '0;

    logic [31:0] reg_rdata;
    logic        cal;
    logic [35:0] trim;
    logic [35:0] trim_b;
    logic [47:0] thr;
    logic [47:0] thr_b;
    logic [31:0] word;
    logic        word_valid;
    logic        done;
    logic        fail;
    logic [2:0]  fail_step;
    logic [2:0]  fail_slicer;
    logic        rc_flip;
    logic        rc_rst;
    logic        rc_swap;
    logic [2:0]  boost;

    rx_logic dut (.*);

    // clk0b, 8 GHz
    always #(CLK0B_HALF) clk0b = ~clk0b;

    // Divider
    // The counter steps on the falling edge of clk0b. Reset clears it while
    // clk0b is high, so clk2g stops low within a clk0b cycle of rst_n
    // falling and rises on the first falling edge of clk0b after release.
    always @(negedge clk0b) begin
        count_a <= rst_n && !count_b;
        count_b <= rst_n && count_a;
    end

    always @(posedge clk0b or negedge rst_n)
        if (!rst_n && clk0b) begin
            count_a <= 1'b0;
            count_b <= 1'b0;
        end

    assign clk2g = count_a;

    // clk1g toggles on the rising edge of clk2g and falls with rst_n at once
    always @(posedge clk2g)
        toggle <= #(CLK1G_DELAY) !toggle;

    always @(negedge clk2g or negedge rst_n)
        if (!rst_n && !clk2g)
            toggle <= 1'b0;

    assign clk1g = toggle && rst_n;

    // decisions from x^24 + x^23 + x^22 + x^17 + 1, launched on the falling edge
    always @(negedge clk2g)
        d <= {d[22:0], d[23] ^ d[22] ^ d[21] ^ d[16]};

    // Calibration cell
    // The flip leaves the level of rc_swap 100.3 ns after rc_rst falls, as
    // the cell's does at tt, so the first training reaches offset
    // calibration with code 3.
    realtime released_at = 0;
    logic    crossed     = 1'b0;

    always @(negedge rc_rst)
        released_at = $realtime;

    always @(clk0b)
        crossed = rc_rst === 1'b0 && $realtime - released_at >= FLIP_DELAY;

    assign rc_flip = rc_swap ^ crossed;

    // every register address in turn
    always @(negedge clk1g)
        reg_addr <= reg_addr + 5'd1;

    function automatic int unknown_status();
        return $countbits({cal, word_valid, done, fail, rc_rst, rc_swap, boost}, 1'bx, 1'bz);
    endfunction

    function automatic int unknown_outputs();
        return $countbits({reg_rdata, cal, trim, trim_b, thr, thr_b, word, word_valid,
                           done, fail, fail_step, fail_slicer, rc_rst, rc_swap, boost},
                          1'bx, 1'bz);
    endfunction

    // Windows
    // The status outputs count from the fall of rst_n, and every output
    // from the first clk1g edge after release.
    int window = RUNNING;
    int resets = 0;
    int count  = 0;
    int high   = 0;
    int moved  = 0;
    int instants   [3][4];
    int counted    [3][4];
    int status_sum [3][4];
    int others_min [3][4];
    int others_max [3][4];

    always @(negedge rst_n) begin
        resets++;
        window = HELD;
    end

    always @(posedge rst_n)
        window = RELEASED;

    always @(posedge clk1g)
        if (window == RELEASED)
            window = CLOCKED;

    task automatic sample();
        int status;
        int all;
        int promised;

        status   = unknown_status();
        all      = unknown_outputs();
        promised = window == CLOCKED ? all : window == RUNNING ? 0 : status;
        if (window == HELD || window == RELEASED) begin
            if (|{cal, word_valid, done, fail} === 1'b1) begin
                $display("status high in reset at %0t", $realtime);
                high++;
            end
            if ({rc_rst, rc_swap, boost} !== 5'b10011) begin
                $display("calibration outputs off their reset levels at %0t", $realtime);
                moved++;
            end
        end

        if (promised != 0)
            $display("unknown %0d at %0t", promised, $realtime);
        count += promised;

        if (instants[resets][window] == 0 || all - status < others_min[resets][window])
            others_min[resets][window] = all - status;
        if (instants[resets][window] == 0 || all - status > others_max[resets][window])
            others_max[resets][window] = all - status;
        instants[resets][window]++;
        counted[resets][window]    += promised;
        status_sum[resets][window] += status;
    endtask

    // Outputs are sampled after every edge of clk0b, clear of the clk1g
    // edges 25 ps after its falling edges, and just after each edge of rst_n.
    always @(clk0b) begin
        #(SAMPLE_DELAY);
        sample();
    end

    always @(rst_n) begin
        #1;
        sample();
    end

    // The first reset falls from a running start with every register
    // unknown, while clk2g and clk1g are high, and releases 112.5 ps ahead of
    // the first clk2g edge. The second falls during offset calibration with
    // both clocks low and releases 20 ps ahead of the first clk2g edge.
    // Between the two, once the first release's window has passed, the
    // training runs uncounted through the RC calibration.
    initial begin
        string names [4];
        names = '{"running", "held", "released", "clocked"};
        $timeformat(-12, 1, " ps", 0);

        repeat (RUN_CYCLES) @(posedge clk1g);
        #112.5 rst_n = 1'b0;
        #(RESET_CYCLES * 1000) rst_n = 1'b1;
        repeat (OBSERVE_CYCLES) @(posedge clk1g);
        window = RUNNING;
        wait (cal === 1'b1);
        repeat (RUN_CYCLES) @(posedge clk1g);

        @(negedge clk1g);
        #300 rst_n = 1'b0;
        #(RESET_CYCLES * 1000 + 30) rst_n = 1'b1;
        repeat (OBSERVE_CYCLES) @(posedge clk1g);
        #(SAMPLE_DELAY + 1);

        for (int r = 1; r <= 2; r++)
            for (int w = HELD; w <= CLOCKED; w++)
                $display("reset %0d %-8s %4d instants  status %4d  others %3d to %3d  counted %0d",
                         r, names[w], instants[r][w], status_sum[r][w],
                         others_min[r][w], others_max[r][w], counted[r][w]);
        if (high != 0)
            $fatal(1, "status outputs high in reset at %0d instants", high);
        if (moved != 0)
            $fatal(1, "calibration outputs off their reset levels at %0d instants", moved);
        $display("unknown_bits %0d", count);
        $finish;
    end

endmodule
