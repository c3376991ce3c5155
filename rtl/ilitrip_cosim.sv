// ---------------------------------------------------------------------------
// ilitrip_cosim.sv    d_cosim wrapper of the controller
// ---------------------------------------------------------------------------

// vlnggen orders ports by its own rule, so the controller's pins travel in one
// vector each way. d_cosim hands its first node to the most significant bit.
//
//   d_cosim node   pins_in bit   signal
//    0             15            clk
//    1             14            rst_n
//    2             13            test
//    3             12            test_ch
//    4 to 7        11 to 8       por_sel[3:0]
//    8 to 9         7 to 6       bor_sel[1:0]
//   10 to 14        5 to 1       debounce[4:0]
//   15              0            cmp
//
//   d_cosim node   pins_out bit  signal
//    0             25            sample
//    1             24            sample_top
//    2             23            cmp_en
//    3             22            strobe
//    4 to 11       21 to 14      dac[7:0]
//   12             13            mux_sel
//   13             12            soft_rst_n
//   14             11            cnt_en
//   15             10            eoc
//   16              9            vc_bat_mux
//   17 to 24        8 to 1       out[7:0]
//   25              0            data_en

module ilitrip_cosim (
    input  logic [15:0] pins_in,
    output logic [25:0] pins_out
);

    ilitrip_ctrl controller (
        .clk        (pins_in[15]),
        .rst_n      (pins_in[14]),
        .test       (pins_in[13]),
        .test_ch    (pins_in[12]),
        .por_sel    (pins_in[11:8]),
        .bor_sel    (pins_in[7:6]),
        .debounce   (pins_in[5:1]),
        .cmp        (pins_in[0]),
        .sample     (pins_out[25]),
        .sample_top (pins_out[24]),
        .cmp_en     (pins_out[23]),
        .strobe     (pins_out[22]),
        .dac        (pins_out[21:14]),
        .mux_sel    (pins_out[13]),
        .soft_rst_n (pins_out[12]),
        .cnt_en     (pins_out[11]),
        .eoc        (pins_out[10]),
        .vc_bat_mux (pins_out[9]),
        .out        (pins_out[8:1]),
        .data_en    (pins_out[0])
    );

endmodule
