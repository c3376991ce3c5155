// ---------------------------------------------------------------------------
// tb_model_record.sv    code record of the model in test mode
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_model_record;

    // Board timing of benches/board.inc, at mid-swing of its 20 ns edges
    localparam realtime PERIOD        = 1.0e9 / 15.0e3;
    localparam realtime FIRST_RISE    = 33343.333;
    localparam realtime RESET_RELEASE = 110010.0;
    localparam realtime CONVERSION    = 12 * PERIOD;
    localparam real     TWO_PI        = 6.283185307179586;

    // -----------------------------------------------------------------------
    // Device under test
    // -----------------------------------------------------------------------

    real        vcell = 0.0;
    real        vpot  = 0.0;
    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       test  = 1'b1;
    logic       test_ch = 1'b0;
    logic [3:0] por_sel  = 4'd5;
    logic [1:0] bor_sel  = 2'd1;
    logic [4:0] debounce = 5'd1;
    logic [4:0] trim     = 5'd0;
    logic       soft_rst_n;
    logic       cnt_en;
    logic       eoc;
    logic       vc_bat_mux;
    logic [7:0] out;
    logic       data_en;

    ilitrip_model dut (.*);

    // -----------------------------------------------------------------------
    // Clock and reset
    // -----------------------------------------------------------------------

    // Each edge is placed from time zero, so no rounding adds up over a
    // record of thousands of conversions.
    initial begin : clock
        longint edge_count;
        edge_count = 0;
        forever begin
            #(FIRST_RISE + edge_count * PERIOD / 2.0 - $realtime);
            clk = (edge_count % 2 == 0);
            edge_count++;
        end
    end

    initial #RESET_RELEASE rst_n = 1'b1;

    // -----------------------------------------------------------------------
    // Stimulus
    // -----------------------------------------------------------------------

    string   stimulus;
    real     sine_hz        = 120.0;
    real     sine_amplitude = 0.7;
    real     sine_offset    = 0.75;
    integer  skip           = 2;
    integer  codes          = 4096;
    realtime phase_zero     = -1.0;

    initial begin
        if ($value$plusargs("sine_hz=%f", sine_hz)) begin end
        if ($value$plusargs("sine_amplitude=%f", sine_amplitude)) begin end
        if ($value$plusargs("sine_offset=%f", sine_offset)) begin end
        if ($value$plusargs("skip=%d", skip)) begin end
        if ($value$plusargs("codes=%d", codes)) begin end
        if (!$value$plusargs("stimulus=%s", stimulus)) stimulus = "";
    end

    // Stepped pin levels from a file of lines "time_ns vcell vpot test_ch trim",
    // with trim the five-bit word on the pins
    initial begin : stimulus_file
        integer  file;
        integer  fields;
        integer  channel;
        integer  word;
        realtime when;
        real     cell_volts;
        real     pot_volts;

        // One delta first, so that the plusargs above are read
        #0;
        if (stimulus != "") begin
            file = $fopen(stimulus, "r");
            if (file == 0) $fatal(1, "stimulus: cannot open %s", stimulus);
            forever begin
                fields = $fscanf(file, "%f %f %f %d %d\n", when, cell_volts, pot_volts, channel, word);
                if (fields == -1) break;
                if (fields != 5 || word < 0 || word > 31) $fatal(1, "stimulus: unreadable line in %s", stimulus);
                if (when > $realtime) #(when - $realtime);
                vcell   = cell_volts;
                vpot    = pot_volts;
                test_ch = channel[0];
                trim    = word[4:0];
            end
            $fclose(file);
            $finish;
        end
    end

    // The sine is zero-phase at the sampling of the first recorded code. Each
    // rising edge sets the cell to its value at the next falling edge, where
    // sample_top opens.
    always @(negedge dut.sample_top)
        if (rst_n && stimulus == "" && phase_zero < 0.0) phase_zero = $realtime + skip * CONVERSION;

    always @(posedge clk)
        if (stimulus == "" && phase_zero >= 0.0)
            vcell = sine_offset
                  + sine_amplitude * $sin(TWO_PI * sine_hz * 1.0e-9 * ($realtime + PERIOD / 2.0 - phase_zero));

    // -----------------------------------------------------------------------
    // Record
    // -----------------------------------------------------------------------

    integer conversion = 0;

    always @(negedge clk) begin
        if (eoc) begin
            $display("eoc %0d %0.3f %0d %0d", conversion, $realtime - PERIOD / 2.0, vc_bat_mux, out);
            conversion++;
            if (stimulus == "" && conversion >= skip + codes) $finish;
        end
    end

endmodule
