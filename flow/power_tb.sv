// ---------------------------------------------------------------------------
// power_tb.sv    routed controller in the power bench's run
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module power_tb;

    localparam real CLOCK_PERIOD = 1.0e9 / 15.0e3;
    localparam real WINDOW_START = 2.4e6;
    localparam real WINDOW_END   = 4.0e6;
    localparam real RESET_END    = 110.0e3;

    real        vcell = 1.4;
    real        vpot  = 0.54;
    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       soft_rst_n;
    logic       cnt_en;
    logic       eoc;
    logic       vc_bat_mux;
    logic [7:0] out;
    logic       data_en;

    ilitrip_model ip (
        .vcell      (vcell),
        .vpot       (vpot),
        .clk        (clk),
        .rst_n      (rst_n),
        .test       (1'b0),
        .test_ch    (1'b0),
        .por_sel    (4'd5),
        .bor_sel    (2'd1),
        .debounce   (5'd1),
        .trim       (5'd0),
        .soft_rst_n (soft_rst_n),
        .cnt_en     (cnt_en),
        .eoc        (eoc),
        .vc_bat_mux (vc_bat_mux),
        .out        (out),
        .data_en    (data_en)
    );

    // Low for the first half period, as on the board
    always #(CLOCK_PERIOD / 2.0) clk = ~clk;

    initial #(RESET_END) rst_n = 1'b1;

    // Codes at each end of conversion, which the routed netlist must repeat
    always @(negedge clk)
        if (eoc) $display("power_tb: eoc at %.3f us, out = %0d, vc_bat_mux = %b, soft_rst_n = %b",
                          $realtime / 1.0e3, out, vc_bat_mux, soft_rst_n);

    // Switching activity of the two conversions
    initial begin
        string path;

        if (!$value$plusargs("vcd=%s", path)) $fatal(1, "power_tb: no +vcd=FILE");
        #(WINDOW_START);
        $dumpfile(path);
        $dumpvars(0, ip.ctrl);
        #(WINDOW_END - WINDOW_START);
        $display("power_tb: window %.1f to %.1f us", WINDOW_START / 1.0e3, WINDOW_END / 1.0e3);
        $finish;
    end

endmodule
