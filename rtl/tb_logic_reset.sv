// ---------------------------------------------------------------------------
// tb_logic_reset.sv    reset test from unknown flip-flops
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_logic_reset;

    localparam realtime HALF_PERIOD = 33333.333;  // 15 kHz
    localparam realtime SETTLE      = 1000.0;     // sample point after an edge
    localparam realtime STRAP_DELAY = 5000.0;     // rst_n moves after a falling edge
    localparam int      OUTPUTS     = 13;

    logic clk;

    initial begin
        clk = 1'b0;
        forever #HALF_PERIOD clk = ~clk;
    end

    // -----------------------------------------------------------------------
    // Controllers
    // -----------------------------------------------------------------------

    // ramp holds rst_n low from the start, as the power-good does while vdd
    // ramps. running converts from unknown flip-flops until rst_n falls
    // mid-cycle. Neither flip-flop gets an initial value.
    logic rst_n [2] = '{1'b0, 1'b1};
    logic cmp [2];
    logic sample [2];
    logic sample_top [2];
    logic cmp_en [2];
    logic strobe [2];
    logic [7:0] dac [2];
    logic mux_sel [2];
    logic soft_rst_n [2];
    logic cnt_en [2];
    logic eoc [2];
    logic vc_bat_mux [2];
    logic [7:0] out [2];
    logic data_en [2];
    logic [4:0] trim_q [2];
    string instance_name [2] = '{"ramp", "running"};

    for (genvar i = 0; i < 2; i++) begin : controller
        ilitrip_ctrl dut (
            .clk        (clk),
            .rst_n      (rst_n[i]),
            .test       (1'b0),
            .test_ch    (1'b0),
            .por_sel    (4'd5),
            .bor_sel    (2'd1),
            .debounce   (5'd0),
            .trim       (5'd22),
            .cmp        (cmp[i]),
            .sample     (sample[i]),
            .sample_top (sample_top[i]),
            .cmp_en     (cmp_en[i]),
            .strobe     (strobe[i]),
            .dac        (dac[i]),
            .mux_sel    (mux_sel[i]),
            .soft_rst_n (soft_rst_n[i]),
            .cnt_en     (cnt_en[i]),
            .eoc        (eoc[i]),
            .vc_bat_mux (vc_bat_mux[i]),
            .out        (out[i]),
            .data_en    (data_en[i]),
            .trim_q     (trim_q[i])
        );

        // The latch holds nothing known before its first strobe.
        always @(posedge strobe[i]) cmp[i] <= (8'd170 >= dac[i]);
    end

    // -----------------------------------------------------------------------
    // Unknown outputs
    // -----------------------------------------------------------------------

    bit    unknown [2][OUTPUTS];
    bit    watching [2];
    string output_name [OUTPUTS] = '{"sample", "sample_top", "cmp_en", "strobe", "dac", "mux_sel",
                                     "soft_rst_n", "cnt_en", "eoc", "vc_bat_mux", "out", "data_en",
                                     "trim_q"};

    task automatic mark(int i, int index, logic [7:0] value);
        if (^value === 1'bx && !unknown[i][index]) begin
            unknown[i][index] = 1'b1;
            $display("unknown: %s.%s is %b at %0.3f us", instance_name[i], output_name[index], value,
                     $realtime / 1000.0);
        end
    endtask

    task automatic sample_outputs(int i);
        mark(i, 0,  {7'd0, sample[i]});
        mark(i, 1,  {7'd0, sample_top[i]});
        mark(i, 2,  {7'd0, cmp_en[i]});
        mark(i, 3,  {7'd0, strobe[i]});
        mark(i, 4,  dac[i]);
        mark(i, 5,  {7'd0, mux_sel[i]});
        mark(i, 6,  {7'd0, soft_rst_n[i]});
        mark(i, 7,  {7'd0, cnt_en[i]});
        mark(i, 8,  {7'd0, eoc[i]});
        mark(i, 9,  {7'd0, vc_bat_mux[i]});
        mark(i, 10, out[i]);
        mark(i, 11, {7'd0, data_en[i]});
        mark(i, 12, {3'd0, trim_q[i]});
    endtask

    // soft_rst_n must be 0 whenever rst_n is, from its first instant, so
    // a 1 counts as unknown as well.
    task automatic sample_soft_rst(int i);
        if (rst_n[i] === 1'b0 && soft_rst_n[i] !== 1'b0 && !unknown[i][6]) begin
            unknown[i][6] = 1'b1;
            $display("unknown: %s.soft_rst_n is %b with rst_n low at %0.3f us", instance_name[i],
                     soft_rst_n[i], $realtime / 1000.0);
        end
    endtask

    for (genvar i = 0; i < 2; i++) begin : watch
        always @(soft_rst_n[i]) sample_soft_rst(i);

        always @(negedge rst_n[i]) begin
            #0.001;
            sample_soft_rst(i);
        end

        // Every output from the first rising edge after rst_n falls
        always @(posedge clk) if (rst_n[i] === 1'b0) watching[i] = 1'b1;

        always @(clk) begin
            #SETTLE;
            sample_soft_rst(i);
            if (watching[i]) sample_outputs(i);
        end
    end

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------

    int count;

    initial begin
        #0.001;
        sample_soft_rst(0);

        // Three cycles from unknown state, then assert mid-cycle
        repeat (3) @(negedge clk);
        #STRAP_DELAY;
        rst_n[1] = 1'b0;

        // Both held for four cycles, then released away from the edges
        repeat (4) @(negedge clk);
        #STRAP_DELAY;
        rst_n[0] = 1'b1;
        rst_n[1] = 1'b1;

        // Three conversions after release
        repeat (40) @(posedge clk);
        #(SETTLE * 2.0);

        count = 0;
        for (int i = 0; i < 2; i++) begin
            if (!watching[i]) begin
                $display("unknown: %s was never sampled in reset", instance_name[i]);
                count += OUTPUTS;
            end
            for (int k = 0; k < OUTPUTS; k++) count += unknown[i][k];
        end
        $display("unknown_outputs = %0d", count);
        $finish(0);
    end

endmodule
