// ---------------------------------------------------------------------------
// ilitrip_cosim.sv    d_cosim wrapper of the controller
// ---------------------------------------------------------------------------

// vlnggen orders ports by its own rule, so the controller's pins travel in one
// vector each way. d_cosim hands its first node to the most significant bit.
// ngspice reads each bit as a shift of a 32-bit integer, so neither vector may
// grow past 31 bits.
//
//   d_cosim node   pins_in bit   signal
//    0             20            clk
//    1             19            rst_n
//    2             18            test
//    3             17            test_ch
//    4 to 7        16 to 13      por_sel[3:0]
//    8 to 9        12 to 11      bor_sel[1:0]
//   10 to 14       10 to 6       debounce[4:0]
//   15 to 19        5 to 1       trim[4:0]
//   20              0            cmp
//
//   d_cosim node   pins_out bit  signal
//    0             30            sample
//    1             29            sample_top
//    2             28            cmp_en
//    3             27            strobe
//    4 to 11       26 to 19      dac[7:0]
//   12             18            mux_sel
//   13             17            soft_rst_n
//   14             16            cnt_en
//   15             15            eoc
//   16             14            vc_bat_mux
//   17 to 24       13 to 6       out[7:0]
//   25              5            data_en
//   26 to 30        4 to 0       trim_q[4:0]

module ilitrip_cosim (
    input  logic [20:0] pins_in,
    output logic [30:0] pins_out
);

    ilitrip_ctrl controller (
        .clk        (pins_in[20]),
        .rst_n      (pins_in[19]),
        .test       (pins_in[18]),
        .test_ch    (pins_in[17]),
        .por_sel    (pins_in[16:13]),
        .bor_sel    (pins_in[12:11]),
        .debounce   (pins_in[10:6]),
        .trim       (pins_in[5:1]),
        .cmp        (pins_in[0]),
        .sample     (pins_out[30]),
        .sample_top (pins_out[29]),
        .cmp_en     (pins_out[28]),
        .strobe     (pins_out[27]),
        .dac        (pins_out[26:19]),
        .mux_sel    (pins_out[18]),
        .soft_rst_n (pins_out[17]),
        .cnt_en     (pins_out[16]),
        .eoc        (pins_out[15]),
        .vc_bat_mux (pins_out[14]),
        .out        (pins_out[13:6]),
        .data_en    (pins_out[5]),
        .trim_q     (pins_out[4:0])
    );

endmodule
