// ---------------------------------------------------------------------------
// tb_logic_bench.sv    self-checking controller bench around the model
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_logic_bench;

    localparam realtime HALF_PERIOD = 33333.333;  // 15 kHz
    localparam realtime SETTLE      = 1000.0;     // sample point after an edge
    localparam realtime STRAP_DELAY = 5000.0;     // inputs move after a falling edge
    localparam real     GAIN        = 0.6;
    localparam real     VREF        = 0.9;
    localparam real     CELL_SCALE  = VREF / GAIN;
    localparam int      EOC_GUARD   = 40;         // cycles without an EOC that end the run
    localparam real     CELL_OVER   = 1.6;        // 17 LSB above full scale
    localparam real     POT_OVER    = 1.0;        // 28 LSB above full scale

    // -----------------------------------------------------------------------
    // Device under test
    // -----------------------------------------------------------------------

    real        vcell;
    real        vpot;

    // the model's inner conversion signals, for the trim watch
    wire        sample = dut.sample;
    wire        strobe = dut.strobe;
    wire [4:0]  trim_q = dut.ctrl.trim_q;

    `include "tb_harness.svh"

    ilitrip_model dut (.*);

    // -----------------------------------------------------------------------
    // Levels and codes
    // -----------------------------------------------------------------------

    // Centre of a code at the pin, half an LSB from either transition
    function automatic real cell_level(int code);
        return (code + 0.5) * CELL_SCALE / 256.0;
    endfunction

    // A named cell level moved to the centre of its code
    function automatic real centred(real volts);
        return cell_level(ideal_code(1'b0, volts));
    endfunction

    function automatic real pot_level(int code);
        return (code + 0.5) * VREF / 256.0;
    endfunction

    function automatic int ideal_code(bit channel, real volts);
        real scaled;
        scaled = (channel ? volts : GAIN * volts) * 256.0 / VREF;
        if (scaled <= 0.0)   return 0;
        if (scaled >= 255.0) return 255;
        return $rtoi(scaled);
    endfunction

    function automatic int threshold_code(real millivolts);
        return $rtoi(millivolts * 256.0 / 1500.0 + 0.5);
    endfunction

    // -----------------------------------------------------------------------
    // Reference controller
    // -----------------------------------------------------------------------

    int         reference_wait;
    int         reference_cycle;
    bit         reference_channel;
    real        reference_held;
    bit         reference_loaded;
    bit         reference_test;
    int         reference_por;
    int         reference_bor;
    int         reference_count;
    bit         reference_released;
    bit         reference_armed;
    int         reference_run;
    int         reference_arming;
    bit         reference_fresh;
    bit         reference_eoc;
    bit         reference_vc_bat_mux;
    logic [7:0] reference_out;
    bit         reference_data_en;
    bit         reference_cnt_en;
    logic [4:0] reference_trim;

    // Two rising edges pass through the reset synchroniser before the
    // first conversion starts.
    task automatic reference_reset();
        reference_wait       = 2;
        reference_cycle      = 11;
        reference_channel    = 1'b0;
        reference_held       = 0.0;
        reference_loaded     = 1'b0;
        reference_test       = 1'b0;
        reference_por        = 0;
        reference_bor        = 0;
        reference_count      = 1;
        reference_released   = 1'b0;
        reference_armed      = 1'b0;
        reference_run        = 0;
        reference_arming     = 0;
        reference_fresh      = 1'b0;
        reference_eoc        = 1'b0;
        reference_vc_bat_mux = 1'b0;
        reference_out        = 8'h00;
        reference_data_en    = 1'b0;
        reference_cnt_en     = 1'b0;
        reference_trim       = 5'd0;
    endtask

    task automatic reference_straps();
        reference_test  = test;
        reference_por   = threshold_code(700.0 + 20.0 * por_sel);
        reference_bor   = threshold_code(880.0 + 30.0 * bor_sel);
        reference_count = test ? 2 : debounce + 1;
        reference_trim  = trim;
    endtask

    task automatic reference_monitor(int code);
        bit was_armed;
        int release_at;
        int assert_below;
        bit toward;

        // Arming only while released, after N codes at or above BOR
        was_armed = reference_armed;
        if (reference_released && !reference_armed && code >= reference_bor) begin
            reference_arming++;
            if (reference_arming >= reference_count) begin
                reference_armed  = 1'b1;
                reference_arming = 0;
            end
        end else begin
            reference_arming = 0;
        end
        if (reference_armed != was_armed) reference_run = 0;

        // Thresholds of the armed state
        if (reference_armed) begin
            release_at   = (reference_por > reference_bor + 1) ? reference_por : reference_bor + 1;
            assert_below = reference_bor;
        end else begin
            release_at   = reference_por;
            assert_below = reference_por - 1;
        end

        // Debounce
        toward = reference_released ? (code < assert_below) : (code >= release_at);
        if (!toward) begin
            reference_run = 0;
        end else begin
            reference_run++;
            if (reference_run >= reference_count) begin
                reference_released = !reference_released;
                reference_run      = 0;
            end
        end
    endtask

    task automatic reference_conversion_end();
        int code;
        code = ideal_code(reference_channel, reference_held);

        reference_eoc        = 1'b1;
        reference_vc_bat_mux = reference_channel;
        if (reference_loaded) begin
            if (test != reference_test) begin
                reference_run    = 0;
                reference_arming = 0;
            end else if (!reference_channel) begin
                reference_monitor(code);
            end
            if (reference_test || reference_channel) begin
                reference_out   = 8'(code);
                reference_fresh = 1'b1;
            end
        end
        reference_straps();
        reference_loaded  = 1'b1;
        reference_cnt_en  = (reference_run != 0);
        reference_channel = test ? test_ch : !reference_channel;
    endtask

    always @(negedge rst_n) reference_reset();

    always @(posedge clk) begin
        if (!rst_n) begin
            reference_reset();
        end else if (reference_wait > 0) begin
            reference_wait--;
        end else begin
            reference_cycle   = (reference_cycle + 1) % 12;
            reference_eoc     = 1'b0;
            reference_data_en = 1'b0;
            if (reference_cycle == 6 && reference_fresh) begin
                reference_data_en = 1'b1;
                reference_fresh   = 1'b0;
            end
            if (reference_cycle == 11) reference_conversion_end();
        end
    end

    // The input is taken when the top plate opens, in cycle 2.
    always @(negedge clk) begin
        if (rst_n && reference_wait == 0 && reference_cycle == 2)
            reference_held = reference_channel ? vpot : vcell;
    end

    // -----------------------------------------------------------------------
    // Output comparison
    // -----------------------------------------------------------------------

    int    mismatches;
    string first_mismatch;

    task automatic compare_field(string name, logic [7:0] actual, logic [7:0] wanted);
        if (actual !== wanted) begin
            if (mismatches == 0)
                first_mismatch = $sformatf("%s %0d (%b), expected %0d at %0.1f us", name, actual,
                                           actual, wanted, $realtime / 1000.0);
            mismatches++;
        end
    endtask

    task automatic compare_outputs();
        compare_field("soft_rst_n", {7'd0, soft_rst_n}, {7'd0, reference_released & rst_n});
        compare_field("cnt_en",     {7'd0, cnt_en},     {7'd0, reference_cnt_en});
        compare_field("eoc",        {7'd0, eoc},        {7'd0, reference_eoc});
        compare_field("vc_bat_mux", {7'd0, vc_bat_mux}, {7'd0, reference_vc_bat_mux});
        compare_field("out",        out,                reference_out);
        compare_field("data_en",    {7'd0, data_en},    {7'd0, reference_data_en});
        compare_field("trim_q",     {3'd0, dut.ctrl.trim_q}, {3'd0, reference_trim});
    endtask

    always @(posedge clk) begin
        #SETTLE;
        compare_outputs();
    end

    always @(negedge clk) begin
        #SETTLE;
        compare_outputs();
    end

    // Asynchronous assert, seen before any clock edge
    always @(negedge rst_n) begin
        #10;
        compare_outputs();
    end

    // -----------------------------------------------------------------------
    // Check bookkeeping
    // -----------------------------------------------------------------------

    task automatic begin_case(string name);
        case_name      = name;
        first_mismatch = "";
        mismatches     = 0;
    endtask

    task automatic end_case();
        check("outputs against the reference", mismatches == 0,
              $sformatf("%0d mismatches, first %s", mismatches, first_mismatch));
    endtask

    task automatic finish_run();
        $display("logic bench: %0d checks", passed + failed);
        $display("failures = %0d", failed);
        $finish(0);
    endtask

    // -----------------------------------------------------------------------
    // Bench steps
    // -----------------------------------------------------------------------

    `include "tb_straps.svh"

    // A controller that stops converting ends the run with a failure.
    task automatic next_eoc();
        int cycles;
        cycles = 0;
        do begin
            @(posedge clk);
            #(SETTLE * 1.5);
            cycles++;
        end while (eoc !== 1'b1 && cycles < EOC_GUARD);
        if (eoc !== 1'b1) begin
            check("conversions continue", 1'b0, $sformatf("no EOC in %0d cycles", EOC_GUARD));
            finish_run();
        end
    endtask

    task automatic cell_codes(int count);
        repeat (count) begin
            next_eoc();
            if (vc_bat_mux !== 1'b0) next_eoc();
            if (vc_bat_mux !== 1'b0) begin
                check("cell channel", 1'b0, "two EOCs in a row without a cell code");
                finish_run();
            end
        end
    endtask

    // Falling edge of a given cycle of the running conversion, plus a margin
    task automatic at_cycle(int cycle);
        do @(negedge clk); while (reference_wait != 0 || reference_cycle != cycle);
        #STRAP_DELAY;
    endtask

    task automatic hold_cell(int code, int count);
        vcell = cell_level(code);
        cell_codes(count);
    endtask


    // -----------------------------------------------------------------------
    // Cases
    // -----------------------------------------------------------------------

    int debounce_counts [3] = '{1, 2, 32};
    int count;
    int releases;
    int asserts;
    int start;
    bit ok;
    int seed;
    int code;
    int strap_choice;

    always @(soft_rst_n) begin
        if (soft_rst_n === 1'b1) releases++;
        if (soft_rst_n === 1'b0 && $realtime > 0) asserts++;
    end

    initial begin
        passed     = 0;
        failed     = 0;
        mismatches = 0;
        releases   = 0;
        asserts    = 0;
        seed       = 1;
        vcell      = 0.0;
        vpot       = 0.0;
        rst_n      = 1'b0;
        set_straps(5, 1, 0, 1'b0, 1'b0);
        reference_reset();

        // ---------------------------------------------------------------
        // S2, the first EOC only loads the straps
        // ---------------------------------------------------------------
        begin_case("S2");
        set_straps(15, 1, 31, 1'b0, 1'b0);
        vcell = cell_level(129);
        vpot  = pot_level(40);
        reset_controller();
        start = releases;
        ok    = 1'b1;
        for (int i = 0; i < 8; i++) begin
            hold_cell((i % 2) ? 129 : 130, 1);
            ok &= (soft_rst_n === 1'b0);
        end
        check("760 mV stays in reset with POR 1000 mV", ok && releases == start,
              $sformatf("soft_rst_n %b, %0d releases", soft_rst_n, releases - start));
        end_case();

        // ---------------------------------------------------------------
        // Debounce of 1, 2 and 32 codes, straps 0, 1 and 31
        // ---------------------------------------------------------------
        for (int k = 0; k < 3; k++) begin
            count = debounce_counts[k];
            begin_case($sformatf("debounce N = %0d", count));
            set_straps(5, 1, count - 1, 1'b0, 1'b0);
            vcell = cell_level(170);
            reset_controller();
            cell_codes(1);

            ok = 1'b1;
            for (int i = 1; i < count; i++) begin
                cell_codes(1);
                ok &= (soft_rst_n === 1'b0) && (cnt_en === 1'b1);
            end
            check("held for N - 1 codes at 1.0 V", ok, $sformatf("soft_rst_n %b, cnt_en %b", soft_rst_n, cnt_en));
            cell_codes(1);
            check("release at the Nth code", soft_rst_n === 1'b1 && cnt_en === 1'b0,
                  $sformatf("soft_rst_n %b, cnt_en %b", soft_rst_n, cnt_en));

            // Armed after N codes at 1.0 V, so code 150 (882 mV) is a brown-out
            cell_codes(count);
            ok = 1'b1;
            vcell = cell_level(150);
            for (int i = 1; i < count; i++) begin
                cell_codes(1);
                ok &= (soft_rst_n === 1'b1) && (cnt_en === 1'b1);
            end
            check("released for N - 1 codes at 882 mV", ok,
                  $sformatf("soft_rst_n %b, cnt_en %b", soft_rst_n, cnt_en));
            cell_codes(1);
            check("brown-out at the Nth code", soft_rst_n === 1'b0,
                  $sformatf("soft_rst_n %b", soft_rst_n));

            // A dip of N - 1 codes is ignored
            hold_cell(170, count);
            check("release after the brown-out", soft_rst_n === 1'b1, $sformatf("soft_rst_n %b", soft_rst_n));
            start = asserts;
            hold_cell(150, count - 1);
            hold_cell(170, count + 2);
            check("dip of N - 1 codes ignored", soft_rst_n === 1'b1 && asserts == start,
                  $sformatf("soft_rst_n %b, %0d asserts", soft_rst_n, asserts - start));
            end_case();
        end

        // ---------------------------------------------------------------
        // S1, a single code at BOR does not arm
        // ---------------------------------------------------------------
        begin_case("S1 at 890 mV");
        set_straps(5, 1, 3, 1'b0, 1'b0);
        vcell = cell_level(151);
        reset_controller();
        cell_codes(5);
        check("released at 890 mV", soft_rst_n === 1'b1, $sformatf("soft_rst_n %b", soft_rst_n));
        start = asserts;
        hold_cell(155, 1);
        hold_cell(151, 8);
        hold_cell(155, 3);
        hold_cell(151, 8);
        check("codes at 155 shorter than N leave it released at 151",
              soft_rst_n === 1'b1 && asserts == start,
              $sformatf("soft_rst_n %b, %0d asserts", soft_rst_n, asserts - start));
        end_case();

        begin_case("S1 at 911 mV");
        set_straps(5, 1, 3, 1'b0, 1'b0);
        vcell = cell_level(155);
        reset_controller();
        start = releases;
        cell_codes(20);
        check("power-up at 911 mV releases once and stays released",
              soft_rst_n === 1'b1 && releases == start + 1,
              $sformatf("soft_rst_n %b, %0d releases", soft_rst_n, releases - start));
        hold_cell(154, 4);
        check("armed, so code 154 asserts after N", soft_rst_n === 1'b0, $sformatf("soft_rst_n %b", soft_rst_n));
        end_case();

        // ---------------------------------------------------------------
        // R1 and R2, POR 800 mV below BOR 910 mV
        // ---------------------------------------------------------------
        begin_case("R1 and R2, POR below BOR");
        set_straps(5, 1, 0, 1'b0, 1'b0);
        vcell = centred(0.950);
        reset_controller();
        cell_codes(4);
        check("released at 950 mV", soft_rst_n === 1'b1, $sformatf("soft_rst_n %b", soft_rst_n));
        vcell = centred(0.905);
        cell_codes(1);
        check("brown-out at 905 mV", soft_rst_n === 1'b0, $sformatf("soft_rst_n %b", soft_rst_n));
        vcell = centred(0.912);
        cell_codes(3);
        check("held at 912 mV", soft_rst_n === 1'b0, $sformatf("soft_rst_n %b", soft_rst_n));
        vcell = centred(0.915);
        cell_codes(1);
        check("release at 915 mV", soft_rst_n === 1'b1, $sformatf("soft_rst_n %b", soft_rst_n));
        vcell = centred(0.905);
        cell_codes(1);
        check("sag to 905 mV asserts", soft_rst_n === 1'b0, $sformatf("soft_rst_n %b", soft_rst_n));

        start = releases;
        for (int i = 0; i < 12; i++) hold_cell((i % 2) ? 155 : 154, 1);
        check("codes 154 and 155 alternating give no release", soft_rst_n === 1'b0 && releases == start,
              $sformatf("soft_rst_n %b, %0d releases", soft_rst_n, releases - start));
        hold_cell(156, 1);
        start = asserts;
        for (int i = 0; i < 12; i++) hold_cell((i % 2) ? 156 : 155, 1);
        check("codes 155 and 156 alternating give no assert", soft_rst_n === 1'b1 && asserts == start,
              $sformatf("soft_rst_n %b, %0d asserts", soft_rst_n, asserts - start));
        end_case();

        // ---------------------------------------------------------------
        // R1, POR 1000 mV above BOR 880 mV
        // ---------------------------------------------------------------
        for (int k = 0; k < 2; k++) begin
            count = k ? 4 : 1;
            begin_case($sformatf("R1, POR above BOR, N = %0d", count));
            set_straps(15, 0, count - 1, 1'b0, 1'b0);
            vcell = centred(1.010);
            reset_controller();
            cell_codes(count + 1);
            check("released at 1010 mV", soft_rst_n === 1'b1, $sformatf("soft_rst_n %b", soft_rst_n));
            start = asserts;
            vcell = centred(0.950);
            cell_codes(12);
            check("950 mV stays released", soft_rst_n === 1'b1 && asserts == start,
                  $sformatf("soft_rst_n %b, %0d asserts", soft_rst_n, asserts - start));
            vcell = centred(0.870);
            cell_codes(count);
            check("870 mV asserts after N", soft_rst_n === 1'b0, $sformatf("soft_rst_n %b", soft_rst_n));
            vcell = centred(0.990);
            cell_codes(2 * count + 1);
            check("990 mV stays in reset, below the POR code", soft_rst_n === 1'b0,
                  $sformatf("soft_rst_n %b", soft_rst_n));
            end_case();
        end

        // ---------------------------------------------------------------
        // R3, straps changed mid-conversion and between conversions
        // ---------------------------------------------------------------
        begin_case("R3");
        set_straps(5, 1, 1, 1'b0, 1'b0);
        vcell = centred(0.930);
        reset_controller();
        cell_codes(6);
        check("released at 930 mV", soft_rst_n === 1'b1, $sformatf("soft_rst_n %b", soft_rst_n));
        at_cycle(5);
        bor_sel = 2'd2;
        next_eoc();
        check("BOR 940 mV not used before it is registered", soft_rst_n === 1'b1 && cnt_en === 1'b0,
              $sformatf("soft_rst_n %b, cnt_en %b", soft_rst_n, cnt_en));
        cell_codes(2);
        check("BOR 940 mV asserts at 930 mV", soft_rst_n === 1'b0, $sformatf("soft_rst_n %b", soft_rst_n));

        // Written just after a cell EOC, between two conversions
        bor_sel = 2'd1;
        cell_codes(1);
        check("BOR 910 mV used at the next cell code", cnt_en === 1'b1, $sformatf("cnt_en %b", cnt_en));
        cell_codes(1);
        check("BOR 910 mV releases at 930 mV", soft_rst_n === 1'b1, $sformatf("soft_rst_n %b", soft_rst_n));

        at_cycle(8);
        debounce = 5'd0;
        por_sel  = 4'd15;
        next_eoc();
        vcell = centred(0.870);
        cell_codes(2);
        check("N = 1 and POR 1000 mV, armed at BOR 910 mV, assert at 870 mV", soft_rst_n === 1'b0,
              $sformatf("soft_rst_n %b", soft_rst_n));
        vcell = centred(0.990);
        cell_codes(3);
        check("990 mV stays below the POR code", soft_rst_n === 1'b0, $sformatf("soft_rst_n %b", soft_rst_n));
        at_cycle(3);
        por_sel = 4'd5;
        cell_codes(2);
        check("POR 800 mV releases at 990 mV", soft_rst_n === 1'b1, $sformatf("soft_rst_n %b", soft_rst_n));
        end_case();

        // ---------------------------------------------------------------
        // Test mode entered and left mid-conversion
        // ---------------------------------------------------------------
        begin_case("test mode on the potentiometer");
        set_straps(5, 1, 31, 1'b0, 1'b1);
        vcell = cell_level(140);
        vpot  = pot_level(77);
        reset_controller();
        cell_codes(4);
        check("normal count runs", cnt_en === 1'b1 && soft_rst_n === 1'b0,
              $sformatf("cnt_en %b, soft_rst_n %b", cnt_en, soft_rst_n));
        next_eoc();
        at_cycle(6);
        test = 1'b1;
        next_eoc();
        check("entry during a cell conversion clears the count", cnt_en === 1'b0 && vc_bat_mux === 1'b0,
              $sformatf("cnt_en %b, vc_bat_mux %b", cnt_en, vc_bat_mux));
        ok = 1'b1;
        for (int i = 0; i < 6; i++) begin
            vpot = pot_level(77 + i);
            next_eoc();
            ok &= (vc_bat_mux === 1'b1) && (out === 8'(77 + i)) && (soft_rst_n === 1'b0) && (cnt_en === 1'b0);
        end
        check("potentiometer held, every code on out, monitor keeps its state", ok,
              $sformatf("vc_bat_mux %b, out %0d, soft_rst_n %b, cnt_en %b", vc_bat_mux, out, soft_rst_n,
                        cnt_en));
        at_cycle(4);
        test = 1'b0;
        vpot = pot_level(90);
        next_eoc();
        check("code ending test mode is a test code", vc_bat_mux === 1'b1 && out === 8'd82,
              $sformatf("vc_bat_mux %b, out %0d", vc_bat_mux, out));
        next_eoc();
        check("cell converted after exit", vc_bat_mux === 1'b0 && out === 8'd82,
              $sformatf("vc_bat_mux %b, out %0d", vc_bat_mux, out));
        next_eoc();
        check("potentiometer code on out after exit", vc_bat_mux === 1'b1 && out === 8'd90,
              $sformatf("vc_bat_mux %b, out %0d", vc_bat_mux, out));
        end_case();

        begin_case("test mode on the cell");
        set_straps(5, 1, 31, 1'b0, 1'b0);
        vcell = cell_level(140);
        vpot  = pot_level(200);
        reset_controller();
        cell_codes(3);
        at_cycle(7);
        test = 1'b1;
        next_eoc();
        check("entry during a potentiometer conversion",
              vc_bat_mux === 1'b1 && out === 8'd200 && cnt_en === 1'b0,
              $sformatf("vc_bat_mux %b, out %0d, cnt_en %b", vc_bat_mux, out, cnt_en));
        next_eoc();
        check("first test code counts, N = 2 whatever the strap",
              vc_bat_mux === 1'b0 && out === 8'd140 && cnt_en === 1'b1 && soft_rst_n === 1'b0,
              $sformatf("vc_bat_mux %b, out %0d, cnt_en %b, soft_rst_n %b", vc_bat_mux, out, cnt_en,
                        soft_rst_n));
        next_eoc();
        check("release at the second test code", vc_bat_mux === 1'b0 && soft_rst_n === 1'b1,
              $sformatf("vc_bat_mux %b, soft_rst_n %b", vc_bat_mux, soft_rst_n));
        vcell = cell_level(135);
        at_cycle(9);
        test_ch = 1'b1;
        next_eoc();
        check("channel change in test mode", vc_bat_mux === 1'b0 && out === 8'd135 && cnt_en === 1'b1,
              $sformatf("vc_bat_mux %b, out %0d, cnt_en %b", vc_bat_mux, out, cnt_en));
        repeat (4) next_eoc();
        check("held count survives the potentiometer codes", vc_bat_mux === 1'b1 && out === 8'd200 &&
              cnt_en === 1'b1 && soft_rst_n === 1'b1,
              $sformatf("vc_bat_mux %b, out %0d, cnt_en %b, soft_rst_n %b", vc_bat_mux, out, cnt_en,
                        soft_rst_n));
        test_ch = 1'b0;
        next_eoc();
        at_cycle(2);
        test = 1'b0;
        next_eoc();
        check("exit during a cell conversion clears the count", vc_bat_mux === 1'b0 && cnt_en === 1'b0 &&
              soft_rst_n === 1'b1 && out === 8'd135,
              $sformatf("vc_bat_mux %b, cnt_en %b, soft_rst_n %b, out %0d", vc_bat_mux, cnt_en, soft_rst_n,
                        out));
        repeat (6) next_eoc();
        end_case();

        // ---------------------------------------------------------------
        // rst_n asserted mid-conversion
        // ---------------------------------------------------------------
        begin_case("rst_n mid-conversion");
        set_straps(5, 1, 0, 1'b0, 1'b0);
        vcell = centred(1.2);
        vpot  = pot_level(33);
        reset_controller();
        cell_codes(4);
        check("released and converting", soft_rst_n === 1'b1 && out === 8'd33,
              $sformatf("soft_rst_n %b, out %0d", soft_rst_n, out));
        at_cycle(4);
        #(HALF_PERIOD / 3.0);
        rst_n = 1'b0;
        #10;
        check("outputs reset at once", soft_rst_n === 1'b0 && out === 8'd0 && cnt_en === 1'b0 &&
              eoc === 1'b0 && data_en === 1'b0,
              $sformatf("soft_rst_n %b, out %0d, cnt_en %b", soft_rst_n, out, cnt_en));
        repeat (2) @(posedge clk);
        #(HALF_PERIOD / 2.0);
        rst_n = 1'b1;
        cell_codes(1);
        check("first code after reset loads only", soft_rst_n === 1'b0, $sformatf("soft_rst_n %b", soft_rst_n));
        cell_codes(1);
        check("release after reset", soft_rst_n === 1'b1, $sformatf("soft_rst_n %b", soft_rst_n));

        // rst_n during test mode, on the cell
        test = 1'b1;
        repeat (3) next_eoc();
        at_cycle(9);
        rst_n = 1'b0;
        #10;
        check("reset in test mode", soft_rst_n === 1'b0 && out === 8'd0 && vc_bat_mux === 1'b0,
              $sformatf("soft_rst_n %b, out %0d, vc_bat_mux %b", soft_rst_n, out, vc_bat_mux));
        repeat (3) @(negedge clk);
        #STRAP_DELAY;
        rst_n = 1'b1;
        repeat (4) next_eoc();
        check("test mode after reset", soft_rst_n === 1'b1 && out === 8'd204,
              $sformatf("soft_rst_n %b, out %0d", soft_rst_n, out));
        end_case();

        // ---------------------------------------------------------------
        // Inputs at the ends of their range
        // ---------------------------------------------------------------
        begin_case("range ends");
        set_straps(5, 1, 0, 1'b1, 1'b0);
        vcell = 1.6;
        vpot  = 0.0;
        reset_controller();
        repeat (2) next_eoc();
        check("cell at 1.6 V reads 255", out === 8'd255 && vc_bat_mux === 1'b0,
              $sformatf("out %0d", out));
        vcell = 0.0;
        repeat (2) next_eoc();
        check("cell at 0 V reads 0", out === 8'd0 && soft_rst_n === 1'b0, $sformatf("out %0d", out));
        vcell = 1.6;
        repeat (2) next_eoc();
        at_cycle(5);
        test = 1'b0;
        cell_codes(2);
        check("cell above full scale releases", soft_rst_n === 1'b1, $sformatf("soft_rst_n %b", soft_rst_n));
        next_eoc();
        check("potentiometer at 0 V reads 0", out === 8'd0 && vc_bat_mux === 1'b1, $sformatf("out %0d", out));
        vpot = VREF;
        repeat (2) next_eoc();
        check("potentiometer at vref reads 255", out === 8'd255 && vc_bat_mux === 1'b1,
              $sformatf("out %0d", out));
        vcell = 0.0;
        cell_codes(2);
        check("cell at 0 V asserts", soft_rst_n === 1'b0, $sformatf("soft_rst_n %b", soft_rst_n));
        end_case();

        // ---------------------------------------------------------------
        // Random levels, straps and modes
        // ---------------------------------------------------------------
        // Levels stay near the programmed thresholds, and every input moves
        // only outside the sampling cycles 0 to 2.
        begin_case("random sequence");
        set_straps(5, 1, 1, 1'b0, 1'b0);
        vcell = cell_level(160);
        reset_controller();
        for (int i = 0; i < 600; i++) begin
            at_cycle(3 + $unsigned($random(seed)) % 9);
            strap_choice = $unsigned($random(seed)) % 16;
            if (strap_choice == 0) por_sel = 4'($random(seed));
            if (strap_choice == 1) bor_sel = 2'($random(seed));
            if (strap_choice == 2) debounce = 5'($unsigned($random(seed)) % 4);
            if (strap_choice == 3) test = !test;
            if (strap_choice == 4) test_ch = !test_ch;
            if (strap_choice == 5) debounce = 5'($random(seed));
            code  = threshold_code(880.0 + 30.0 * bor_sel) - 4 + $unsigned($random(seed)) % 10;
            if ($unsigned($random(seed)) % 3 == 0)
                code = threshold_code(700.0 + 20.0 * por_sel) - 4 + $unsigned($random(seed)) % 10;
            vcell = cell_level(code);
            vpot  = pot_level($unsigned($random(seed)) % 256);
            if ($unsigned($random(seed)) % 200 == 0) begin
                rst_n = 1'b0;
                @(negedge clk);
                #STRAP_DELAY;
                rst_n = 1'b1;
            end
            next_eoc();
        end
        end_case();

        // ---------------------------------------------------------------
        // Trim register
        // ---------------------------------------------------------------
        // Both inputs sit above full scale, so every code is 255 whatever
        // the trim does to the comparator, and only the register is judged.
        begin_case("trim loaded at each EOC");
        set_straps(5, 1, 0, 1'b0, 1'b0);
        vcell       = CELL_OVER;
        vpot        = POT_OVER;
        trim        = 5'd9;
        trim_strays = 0;
        reset_controller();
        at_cycle(5);
        check("0 after rst_n, through the first conversion", dut.ctrl.trim_q === 5'd0,
              $sformatf("trim_q %0d", dut.ctrl.trim_q));
        next_eoc();
        check_decisions("first conversion decided at 0", 5'd0);
        check("loaded at the first EOC", dut.ctrl.trim_q === 5'd9, $sformatf("trim_q %0d", dut.ctrl.trim_q));
        next_eoc();
        check_decisions("next conversion decided at +9", 5'd9);

        at_cycle(4);
        trim = 5'd22;
        at_cycle(8);
        check("held inside a conversion", dut.ctrl.trim_q === 5'd9, $sformatf("trim_q %0d", dut.ctrl.trim_q));
        trim = 5'd13;
        next_eoc();
        check_decisions("changes inside a conversion not used in it", 5'd9);
        check("word present at the EOC loaded", dut.ctrl.trim_q === 5'd13,
              $sformatf("trim_q %0d", dut.ctrl.trim_q));
        next_eoc();
        check_decisions("new word used from the next conversion", 5'd13);

        // Each word written at a random cycle of the conversion before its EOC
        ok = 1'b1;
        for (int word = 0; word < 32; word++) begin
            at_cycle(3 + $unsigned($random(seed)) % 8);
            trim = 5'(word);
            next_eoc();
            ok &= (dut.ctrl.trim_q === 5'(word)) && (decisions == 8) && decision_steady;
            ok &= (decision_trim === ((word == 0) ? 5'd13 : 5'(word - 1)));
        end
        check("all 32 words loaded at their EOC", ok,
              $sformatf("trim_q %0d, decided at %0d", dut.ctrl.trim_q, decision_trim));
        end_case();

        begin_case("trim through test mode");
        trim = 5'd27;
        next_eoc();
        at_cycle(6);
        test = 1'b1;
        ok = 1'b1;
        repeat (4) begin
            next_eoc();
            ok &= (dut.ctrl.trim_q === 5'd27) && (decisions == 8) && decision_steady &&
                  (decision_trim === 5'd27);
        end
        check("held through test mode entry", ok && out === 8'd255,
              $sformatf("trim_q %0d, decided at %0d, out %0d", dut.ctrl.trim_q, decision_trim, out));
        at_cycle(7);
        trim = 5'd3;
        next_eoc();
        check_decisions("change in test mode not used in its conversion", 5'd27);
        next_eoc();
        check_decisions("change in test mode used from the next conversion", 5'd3);
        at_cycle(9);
        test = 1'b0;
        ok = 1'b1;
        repeat (4) begin
            next_eoc();
            ok &= (dut.ctrl.trim_q === 5'd3) && (decisions == 8) && decision_steady &&
                  (decision_trim === 5'd3);
        end
        check("held through test mode exit", ok, $sformatf("trim_q %0d, decided at %0d", dut.ctrl.trim_q,
                                                          decision_trim));
        end_case();

        begin_case("trim after rst_n");
        at_cycle(5);
        rst_n = 1'b0;
        #10;
        check("cleared at once by rst_n", dut.ctrl.trim_q === 5'd0, $sformatf("trim_q %0d", dut.ctrl.trim_q));
        repeat (3) @(negedge clk);
        #STRAP_DELAY;
        rst_n = 1'b1;
        next_eoc();
        check_decisions("first conversion after rst_n decided at 0", 5'd0);
        check("reloaded at the first EOC after rst_n", dut.ctrl.trim_q === 5'd3,
              $sformatf("trim_q %0d", dut.ctrl.trim_q));
        check("register moved only at an EOC or by rst_n", trim_strays == 0,
              $sformatf("%0d changes elsewhere", trim_strays));
        end_case();

        finish_run();
    end

endmodule
