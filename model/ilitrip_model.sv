// ---------------------------------------------------------------------------
// ilitrip_model.sv    whole IP with real-number front end
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module ilitrip_model (
    input  real        vcell,
    input  real        vpot,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic       test_ch,
    input  logic [3:0] por_sel,
    input  logic [1:0] bor_sel,
    input  logic [4:0] debounce,
    input  logic [4:0] trim,
    output logic       soft_rst_n,
    output logic       cnt_en,
    output logic       eoc,
    output logic       vc_bat_mux,
    output logic [7:0] out,
    output logic       data_en
);

    logic       cmp;
    logic       sample;
    logic       sample_top;
    logic       cmp_en;
    logic       strobe;
    logic [7:0] dac;
    logic       mux_sel;
    logic [4:0] trim_q;

    ilitrip_afe afe (
        .vcell      (vcell),
        .vpot       (vpot),
        .mux_sel    (mux_sel),
        .sample     (sample),
        .sample_top (sample_top),
        .cmp_en     (cmp_en),
        .strobe     (strobe),
        .dac        (dac),
        .trim       (trim_q),
        .cmp        (cmp)
    );

    ilitrip_ctrl ctrl (
        .clk        (clk),
        .rst_n      (rst_n),
        .test       (test),
        .test_ch    (test_ch),
        .por_sel    (por_sel),
        .bor_sel    (bor_sel),
        .debounce   (debounce),
        .trim       (trim),
        .cmp        (cmp),
        .sample     (sample),
        .sample_top (sample_top),
        .cmp_en     (cmp_en),
        .strobe     (strobe),
        .dac        (dac),
        .mux_sel    (mux_sel),
        .soft_rst_n (soft_rst_n),
        .cnt_en     (cnt_en),
        .eoc        (eoc),
        .vc_bat_mux (vc_bat_mux),
        .out        (out),
        .data_en    (data_en),
        .trim_q     (trim_q)
    );

endmodule
