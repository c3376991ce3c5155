// ---------------------------------------------------------------------------
// tb_ilitrip_ctrl.sv    directed bench of the controller
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_ilitrip_ctrl;

    localparam realtime HALF_PERIOD = 33333.333;  // 15 kHz
    localparam realtime SETTLE      = 1000.0;     // sample point after an edge
    localparam realtime STRAP_DELAY = 5000.0;     // strap moves after a falling edge

    // -----------------------------------------------------------------------
    // Device under test
    // -----------------------------------------------------------------------

    logic       cmp;
    logic       sample;
    logic       sample_top;
    logic       cmp_en;
    logic       strobe;
    logic [7:0] dac;
    logic       mux_sel;
    logic [4:0] trim_q;

    `include "tb_harness.svh"

    ilitrip_ctrl dut (.*);

    // -----------------------------------------------------------------------
    // Analog stand-in
    // -----------------------------------------------------------------------

    // The input is held when sample opens, and each strobe compares it with
    // the trial code, as the set-reset latch would hold the decision.
    int   cell_code;
    int   pot_code;
    int   held_code;
    logic held_channel;

    always @(negedge sample) begin
        held_channel = mux_sel;
        held_code    = mux_sel ? pot_code : cell_code;
    end

    always @(posedge strobe) cmp <= (held_code >= int'(dac));

    function automatic int code_of_mv(real mv);
        return $rtoi(mv * 256.0 / 1500.0);
    endfunction

    // -----------------------------------------------------------------------
    // Sequence monitor
    // -----------------------------------------------------------------------

    // The monitor predicts every output at each clock phase from the cycle
    // table, and from its own model of the straps and of out.
    int   monitor_errors;
    int   monitor_cycle;
    int   monitor_wait;
    bit   monitor_idle;
    bit   monitor_loaded;
    bit   monitor_test;
    bit   monitor_load;
    logic [7:0] monitor_out;
    logic [4:0] monitor_trim;

    task automatic expect_signal(string name, logic [7:0] actual, logic [7:0] wanted, bit high);
        if (actual !== wanted) begin
            monitor_errors++;
            if (monitor_errors <= 10)
                $display("FAIL sequence: %s is %b, expected %b in cycle %0d, %s phase (at %0.1f us)",
                         name, actual, wanted, monitor_cycle, high ? "high" : "low",
                         $realtime / 1000.0);
        end
    endtask

    function automatic logic [7:0] trial_code(int code, int cycle);
        int bit_index;
        bit_index = 10 - cycle;
        return 8'((code & ~((1 << (bit_index + 1)) - 1)) | (1 << bit_index));
    endfunction

    task automatic monitor_phase(bit high);
        int c;
        if (!rst_n) begin
            monitor_idle   = 1'b1;
            monitor_wait   = 2;
            monitor_cycle  = 11;
            monitor_loaded = 1'b0;
            monitor_test   = 1'b0;
            monitor_load   = 1'b0;
            monitor_out    = 8'h00;
            monitor_trim   = 5'd0;
        end else if (high) begin
            if (monitor_wait > 0) begin
                monitor_wait--;
                monitor_idle = 1'b1;
            end else begin
                monitor_idle  = 1'b0;
                monitor_cycle = (monitor_cycle + 1) % 12;
            end
        end

        if (monitor_idle) begin
            expect_signal("sample",     {7'd0, sample},     8'd0, high);
            expect_signal("sample_top", {7'd0, sample_top}, 8'd0, high);
            expect_signal("cmp_en",     {7'd0, cmp_en},     8'd0, high);
            expect_signal("strobe",     {7'd0, strobe},     8'd0, high);
            expect_signal("eoc",        {7'd0, eoc},        8'd0, high);
            expect_signal("data_en",    {7'd0, data_en},    8'd0, high);
            expect_signal("mux_sel",    {7'd0, mux_sel},    8'd0, high);
            expect_signal("vc_bat_mux", {7'd0, vc_bat_mux}, 8'd0, high);
            expect_signal("soft_rst_n", {7'd0, soft_rst_n}, 8'd0, high);
            expect_signal("cnt_en",     {7'd0, cnt_en},     8'd0, high);
            expect_signal("dac",        dac,                8'd0, high);
            expect_signal("out",        out,                8'd0, high);
            expect_signal("trim_q",     {3'd0, trim_q},     8'd0, high);
            return;
        end

        c = monitor_cycle;
        expect_signal("sample",     {7'd0, sample},     {7'd0, c <= 2}, high);
        expect_signal("sample_top", {7'd0, sample_top}, {7'd0, c <= 1 || (c == 2 && high)}, high);
        expect_signal("cmp_en",     {7'd0, cmp_en},     {7'd0, c >= 2 && c <= 10}, high);
        expect_signal("strobe",     {7'd0, strobe},     {7'd0, !high && c >= 3 && c <= 10}, high);
        expect_signal("eoc",        {7'd0, eoc},        {7'd0, c == 11}, high);
        expect_signal("data_en",    {7'd0, data_en},    {7'd0, c == 6 && monitor_load}, high);
        if (c >= 3 && c <= 10) expect_signal("dac", dac, trial_code(held_code, c), high);
        if (c == 11)           expect_signal("dac", dac, 8'(held_code), high);

        // End of conversion, seen once just after the rising edge
        if (c == 11 && high) begin
            expect_signal("vc_bat_mux", {7'd0, vc_bat_mux}, {7'd0, held_channel}, high);
            expect_signal("mux_sel", {7'd0, mux_sel},
                          {7'd0, test ? test_ch : !held_channel}, high);
            monitor_load = monitor_loaded && (monitor_test || held_channel);
            if (monitor_load) monitor_out = 8'(held_code);
            monitor_loaded = 1'b1;
            monitor_test   = test;
            monitor_trim   = trim;
        end
        expect_signal("out", out, monitor_out, high);
        expect_signal("trim_q", {3'd0, trim_q}, {3'd0, monitor_trim}, high);
    endtask

    always @(posedge clk) begin
        #SETTLE;
        monitor_phase(1'b1);
    end

    always @(negedge clk) begin
        #SETTLE;
        monitor_phase(1'b0);
    end

    // -----------------------------------------------------------------------
    // Reset output watch
    // -----------------------------------------------------------------------

    int   releases;
    int   asserts;
    logic last_soft_rst_n;

    always @(soft_rst_n) begin
        if (last_soft_rst_n === 1'b0 && soft_rst_n === 1'b1) releases++;
        if (last_soft_rst_n === 1'b1 && soft_rst_n === 1'b0) asserts++;
        last_soft_rst_n = soft_rst_n;
    end

    // -----------------------------------------------------------------------
    // Bench steps
    // -----------------------------------------------------------------------

    int case_errors;

    task automatic begin_case();
        case_errors = monitor_errors;
    endtask

    task automatic end_case(string name);
        check({name, ": sequence"}, monitor_errors == case_errors,
              $sformatf("%0d output mismatches", monitor_errors - case_errors));
    endtask

    `include "tb_straps.svh"

    task automatic next_eoc();
        @(posedge eoc);
        #(SETTLE * 1.5);
    endtask

    task automatic cell_codes(int count);
        repeat (count) begin
            next_eoc();
            while (vc_bat_mux !== 1'b0) next_eoc();
        end
    endtask

    task automatic mid_conversion();
        repeat (5) @(negedge clk);
        #STRAP_DELAY;
    endtask

    // -----------------------------------------------------------------------
    // Cases
    // -----------------------------------------------------------------------

    int start_releases;
    int start_asserts;
    bit ok;

    initial begin
        passed    = 0;
        failed    = 0;
        cell_code = 0;
        pot_code  = 0;
        cmp       = 1'b0;
        rst_n     = 1'b0;
        set_straps(5, 1, 0, 1'b0, 1'b0);

        // ---------------------------------------------------------------
        // R4, unknown flip-flops while rst_n is low
        // ---------------------------------------------------------------
        // Forcing the synchroniser and the released flop to 1 or X stands
        // in for a supply ramp that powers them up in any state.
        #1;
        check("R4: soft_rst_n at time zero", soft_rst_n === 1'b0 && trim_q === 5'd0,
              $sformatf("soft_rst_n %b, trim_q %b", soft_rst_n, trim_q));
        force dut.reset_pipe = 2'bxx;
        force dut.released = 1'bx;
        #10;
        check("R4: flops unknown", soft_rst_n === 1'b0 && trim_q === 5'd0,
              $sformatf("soft_rst_n %b, trim_q %b", soft_rst_n, trim_q));
        force dut.reset_pipe = 2'b11;
        force dut.released = 1'b1;
        #10;
        check("R4: flops released", soft_rst_n === 1'b0 && trim_q === 5'd0,
              $sformatf("soft_rst_n %b, trim_q %b", soft_rst_n, trim_q));
        release dut.reset_pipe;
        release dut.released;
        repeat (2) @(posedge clk);
        #SETTLE;
        check("R4: outputs known in reset",
              ^{sample, sample_top, cmp_en, strobe, dac, mux_sel, soft_rst_n, cnt_en, eoc,
                vc_bat_mux, out, data_en, trim_q} !== 1'bx, "an output is unknown");
        check("R4: soft_rst_n low in reset", soft_rst_n === 1'b0 && trim_q === 5'd0,
              $sformatf("soft_rst_n %b, trim_q %b", soft_rst_n, trim_q));

        // ---------------------------------------------------------------
        // S2, the first EOC only loads the straps
        // ---------------------------------------------------------------
        // The strap registers reset to POR 700 mV and N = 1, so a decision
        // at the first EOC would release at once on code 129.
        begin_case();
        set_straps(15, 1, 31, 1'b0, 1'b0);
        cell_code = code_of_mv(760.0);
        #STRAP_DELAY;
        rst_n = 1'b1;
        start_releases = releases;
        ok = 1'b1;
        for (int i = 0; i < 6; i++) begin
            cell_codes(1);
            ok &= (soft_rst_n === 1'b0) && (cnt_en === 1'b0);
            cell_code = (i % 2) ? code_of_mv(760.0) : 130;
        end
        check("S2: held in reset", ok && releases == start_releases,
              $sformatf("soft_rst_n %b, cnt_en %b, %0d releases", soft_rst_n, cnt_en,
                        releases - start_releases));
        check("S2: threshold loaded", dut.por_code == 8'd171,
              $sformatf("POR code %0d", dut.por_code));
        end_case("S2");

        // ---------------------------------------------------------------
        // Debounce of N = 4, then S1 at 890 mV
        // ---------------------------------------------------------------
        begin_case();
        set_straps(5, 1, 3, 1'b0, 1'b0);
        cell_code = code_of_mv(890.0);
        reset_controller();
        cell_codes(1);
        ok = 1'b1;
        for (int i = 1; i <= 3; i++) begin
            cell_codes(1);
            ok &= (soft_rst_n === 1'b0) && (cnt_en === 1'b1);
        end
        check("debounce: count runs for three codes", ok,
              $sformatf("soft_rst_n %b, cnt_en %b", soft_rst_n, cnt_en));
        cell_codes(1);
        check("debounce: release at the fourth code", soft_rst_n === 1'b1 && cnt_en === 1'b0,
              $sformatf("soft_rst_n %b, cnt_en %b", soft_rst_n, cnt_en));

        start_asserts = asserts;
        cell_code = 155;
        cell_codes(1);
        cell_code = 151;
        cell_codes(8);
        check("S1: one code of 155 does not arm", dut.armed === 1'b0,
              $sformatf("armed %b", dut.armed));
        check("S1: stays released at 151", soft_rst_n === 1'b1 && asserts == start_asserts,
              $sformatf("soft_rst_n %b, %0d asserts", soft_rst_n, asserts - start_asserts));
        end_case("debounce and S1 at 890 mV");

        // ---------------------------------------------------------------
        // S1, power-up at a steady 911 mV
        // ---------------------------------------------------------------
        begin_case();
        set_straps(5, 1, 3, 1'b0, 1'b0);
        cell_code = code_of_mv(911.0);
        reset_controller();
        start_releases = releases;
        start_asserts  = asserts;
        cell_codes(16);
        check("S1: 911 mV releases", soft_rst_n === 1'b1 && releases == start_releases + 1,
              $sformatf("soft_rst_n %b, %0d releases", soft_rst_n, releases - start_releases));
        check("S1: 911 mV stays released", asserts == start_asserts,
              $sformatf("%0d asserts", asserts - start_asserts));
        check("S1: 911 mV arms", dut.armed === 1'b1, $sformatf("armed %b", dut.armed));
        end_case("S1 at 911 mV");

        // ---------------------------------------------------------------
        // R1 and R2, POR below BOR
        // ---------------------------------------------------------------
        begin_case();
        set_straps(5, 1, 0, 1'b0, 1'b0);
        cell_code = code_of_mv(950.0);
        reset_controller();
        cell_codes(4);
        check("R1 low POR: released at 950 mV", soft_rst_n === 1'b1, $sformatf("soft_rst_n %b", soft_rst_n));
        cell_code = code_of_mv(905.0);
        cell_codes(1);
        check("R1 low POR: brown-out at 905 mV", soft_rst_n === 1'b0, $sformatf("soft_rst_n %b", soft_rst_n));
        cell_code = code_of_mv(912.0);
        cell_codes(3);
        check("R1 low POR: held at 912 mV", soft_rst_n === 1'b0, $sformatf("soft_rst_n %b", soft_rst_n));
        cell_code = code_of_mv(915.0);
        cell_codes(1);
        check("R1 low POR: release at 915 mV", soft_rst_n === 1'b1, $sformatf("soft_rst_n %b", soft_rst_n));
        cell_code = code_of_mv(905.0);
        cell_codes(1);
        check("R1 low POR: sag to 905 mV asserts", soft_rst_n === 1'b0, $sformatf("soft_rst_n %b", soft_rst_n));

        start_releases = releases;
        for (int i = 0; i < 12; i++) begin
            cell_code = (i % 2) ? 155 : 154;
            cell_codes(1);
        end
        check("R2: codes 154 and 155 after a brown-out", soft_rst_n === 1'b0 && releases == start_releases,
              $sformatf("soft_rst_n %b, %0d releases", soft_rst_n, releases - start_releases));
        end_case("R1 and R2 with POR below BOR");

        // ---------------------------------------------------------------
        // R1, POR above BOR
        // ---------------------------------------------------------------
        for (int count = 0; count <= 3; count += 3) begin
            begin_case();
            set_straps(15, 0, count, 1'b0, 1'b0);
            cell_code = code_of_mv(1010.0);
            reset_controller();
            cell_codes(count + 2);
            check($sformatf("R1 high POR, N = %0d: released at 1010 mV", count + 1), soft_rst_n === 1'b1,
                  $sformatf("soft_rst_n %b", soft_rst_n));
            start_releases = releases;
            start_asserts  = asserts;
            cell_code = code_of_mv(950.0);
            cell_codes(12);
            check($sformatf("R1 high POR, N = %0d: 950 mV stays released", count + 1),
                  soft_rst_n === 1'b1 && asserts == start_asserts && releases == start_releases,
                  $sformatf("soft_rst_n %b, %0d asserts", soft_rst_n, asserts - start_asserts));
            end_case($sformatf("R1 with POR above BOR, N = %0d", count + 1));
        end

        // ---------------------------------------------------------------
        // R3, a strap change while released moves the trip
        // ---------------------------------------------------------------
        begin_case();
        set_straps(5, 1, 0, 1'b0, 1'b0);
        cell_code = code_of_mv(930.0);
        reset_controller();
        cell_codes(4);
        check("R3: released at 930 mV", soft_rst_n === 1'b1, $sformatf("soft_rst_n %b", soft_rst_n));
        mid_conversion();
        bor_sel = 2'd2;
        next_eoc();
        check("R3: BOR 940 mV held until registered", soft_rst_n === 1'b1,
              $sformatf("soft_rst_n %b", soft_rst_n));
        cell_codes(1);
        check("R3: BOR 940 mV asserts at 930 mV", soft_rst_n === 1'b0, $sformatf("soft_rst_n %b", soft_rst_n));
        mid_conversion();
        bor_sel = 2'd1;
        next_eoc();
        cell_codes(1);
        check("R3: BOR 910 mV releases at 930 mV", soft_rst_n === 1'b1, $sformatf("soft_rst_n %b", soft_rst_n));
        end_case("R3");

        // ---------------------------------------------------------------
        // Threshold codes
        // ---------------------------------------------------------------
        begin_case();
        ok = 1'b1;
        for (int select = 0; select < 16; select++) begin
            por_sel = 4'(select);
            bor_sel = 2'(select % 4);
            next_eoc();
            ok &= (int'(dut.por_code) == $rtoi((700.0 + 20.0 * select) * 256.0 / 1500.0 + 0.5));
            ok &= (int'(dut.bor_code) == $rtoi((880.0 + 30.0 * (select % 4)) * 256.0 / 1500.0 + 0.5));
        end
        check("threshold codes: POR and BOR tables", ok, "a threshold code is off its rounding");
        end_case("threshold codes");

        // ---------------------------------------------------------------
        // Conversions in normal mode
        // ---------------------------------------------------------------
        begin_case();
        set_straps(5, 1, 0, 1'b0, 1'b0);
        reset_controller();
        ok = 1'b1;
        for (int i = 0; i < 40; i++) begin
            cell_code = (i == 3) ? 255 : (i == 4) ? 0 : $urandom_range(0, 255);
            pot_code  = (i == 5) ? 255 : (i == 6) ? 0 : $urandom_range(0, 255);
            next_eoc();
        end
        end_case("conversions in normal mode");

        // ---------------------------------------------------------------
        // Test mode
        // ---------------------------------------------------------------
        begin_case();
        set_straps(5, 1, 31, 1'b0, 1'b0);
        cell_code = code_of_mv(850.0);
        reset_controller();
        cell_codes(3);
        check("test mode: normal count runs", cnt_en === 1'b1 && soft_rst_n === 1'b0,
              $sformatf("cnt_en %b, soft_rst_n %b", cnt_en, soft_rst_n));
        mid_conversion();
        test = 1'b1;
        next_eoc();
        check("test mode: entry clears the count", cnt_en === 1'b0 && mux_sel === 1'b0,
              $sformatf("cnt_en %b, mux_sel %b", cnt_en, mux_sel));
        next_eoc();
        check("test mode: first code counts", cnt_en === 1'b1 && soft_rst_n === 1'b0 && out == 8'(cell_code),
              $sformatf("cnt_en %b, soft_rst_n %b, out %0d", cnt_en, soft_rst_n, out));
        next_eoc();
        check("test mode: release after two codes", soft_rst_n === 1'b1 && cnt_en === 1'b0,
              $sformatf("soft_rst_n %b, cnt_en %b", soft_rst_n, cnt_en));

        start_releases = releases;
        start_asserts  = asserts;
        test_ch  = 1'b1;
        pot_code = 77;
        next_eoc();
        cell_code = 100;
        ok = 1'b1;
        for (int i = 0; i < 6; i++) begin
            next_eoc();
            ok &= (vc_bat_mux === 1'b1) && (out == 8'd77);
        end
        check("test mode: potentiometer held, monitor keeps its state",
              ok && soft_rst_n === 1'b1 && asserts == start_asserts,
              $sformatf("vc_bat_mux %b, out %0d, soft_rst_n %b", vc_bat_mux, out, soft_rst_n));

        test_ch = 1'b0;
        next_eoc();
        next_eoc();
        check("test mode: cell code counts with N = 2", cnt_en === 1'b1 && soft_rst_n === 1'b1,
              $sformatf("cnt_en %b, soft_rst_n %b", cnt_en, soft_rst_n));
        mid_conversion();
        test = 1'b0;
        next_eoc();
        check("test mode: exit clears the count", cnt_en === 1'b0 && soft_rst_n === 1'b1,
              $sformatf("cnt_en %b, soft_rst_n %b", cnt_en, soft_rst_n));
        repeat (4) next_eoc();
        end_case("test mode");

        // ---------------------------------------------------------------
        // Trim register
        // ---------------------------------------------------------------
        // The word is set while rst_n is low, so the first conversion shows
        // the register's reset value.
        begin_case();
        set_straps(5, 1, 0, 1'b0, 1'b0);
        cell_code    = code_of_mv(930.0);
        pot_code     = 60;
        trim         = 5'd9;
        trim_strays  = 0;
        reset_controller();
        check("trim: 0 after rst_n", trim_q === 5'd0, $sformatf("trim_q %0d", trim_q));
        next_eoc();
        check_decisions("trim: first conversion decided at 0", 5'd0);
        check("trim: loaded at the first EOC", trim_q === 5'd9, $sformatf("trim_q %0d", trim_q));
        next_eoc();
        check_decisions("trim: next conversion decided at +9", 5'd9);

        // Two changes inside one conversion
        mid_conversion();
        trim = 5'd22;
        repeat (3) @(negedge clk);
        #STRAP_DELAY;
        check("trim: held inside a conversion", trim_q === 5'd9, $sformatf("trim_q %0d", trim_q));
        trim = 5'd13;
        next_eoc();
        check_decisions("trim: changes inside a conversion not used in it", 5'd9);
        check("trim: word present at the EOC loaded", trim_q === 5'd13, $sformatf("trim_q %0d", trim_q));
        next_eoc();
        check_decisions("trim: new word used from the next conversion", 5'd13);

        // Every word, each written in the EOC cycle just after the load
        ok = 1'b1;
        for (int word = 0; word < 32; word++) begin
            trim = 5'(word);
            next_eoc();
            ok &= (trim_q === 5'(word)) && (decisions == 8) && decision_steady;
            ok &= (decision_trim === ((word == 0) ? 5'd13 : 5'(word - 1)));
        end
        check("trim: all 32 words loaded at the next EOC", ok,
              $sformatf("trim_q %0d, decided at %0d", trim_q, decision_trim));

        // Test mode entered and left, and a change while in it
        trim = 5'd27;
        next_eoc();
        mid_conversion();
        test = 1'b1;
        ok = 1'b1;
        repeat (4) begin
            next_eoc();
            ok &= (trim_q === 5'd27) && (decisions == 8) && decision_steady && (decision_trim === 5'd27);
        end
        check("trim: held through test mode entry", ok,
              $sformatf("trim_q %0d, decided at %0d", trim_q, decision_trim));
        mid_conversion();
        trim = 5'd3;
        next_eoc();
        check_decisions("trim: change in test mode not used in its conversion", 5'd27);
        next_eoc();
        check_decisions("trim: change in test mode used from the next conversion", 5'd3);
        mid_conversion();
        test = 1'b0;
        ok = 1'b1;
        repeat (4) begin
            next_eoc();
            ok &= (trim_q === 5'd3) && (decisions == 8) && decision_steady && (decision_trim === 5'd3);
        end
        check("trim: held through test mode exit", ok,
              $sformatf("trim_q %0d, decided at %0d", trim_q, decision_trim));

        // rst_n inside a conversion, with the word still on the pins
        mid_conversion();
        rst_n = 1'b0;
        #10;
        check("trim: cleared at once by rst_n", trim_q === 5'd0, $sformatf("trim_q %0d", trim_q));
        repeat (3) @(negedge clk);
        #STRAP_DELAY;
        rst_n = 1'b1;
        next_eoc();
        check_decisions("trim: first conversion after rst_n decided at 0", 5'd0);
        check("trim: reloaded at the first EOC after rst_n", trim_q === 5'd3, $sformatf("trim_q %0d", trim_q));
        check("trim: register moved only at an EOC or by rst_n", trim_strays == 0,
              $sformatf("%0d changes elsewhere", trim_strays));
        end_case("trim");

        $display("logic directed: %0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
