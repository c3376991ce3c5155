// ---------------------------------------------------------------------------
// tb_harness.svh    pins, clock, checks and trim watch of the testbenches
// ---------------------------------------------------------------------------

    // -----------------------------------------------------------------------
    // Pins shared by the controller and the model
    // -----------------------------------------------------------------------

    logic       clk;
    logic       rst_n;
    logic       test;
    logic       test_ch;
    logic [3:0] por_sel;
    logic [1:0] bor_sel;
    logic [4:0] debounce;
    logic [4:0] trim = 5'd0;
    logic       soft_rst_n;
    logic       cnt_en;
    logic       eoc;
    logic       vc_bat_mux;
    logic [7:0] out;
    logic       data_en;

    initial begin
        clk = 1'b0;
        forever #HALF_PERIOD clk = ~clk;
    end

    // -----------------------------------------------------------------------
    // Check bookkeeping
    // -----------------------------------------------------------------------

    int    passed;
    int    failed;
    string case_name = "";

    task automatic check(string name, bit ok, string detail);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            if (case_name != "") name = {case_name, ", ", name};
            $display("FAIL %s: %s (at %0.1f us)", name, detail, $realtime / 1000.0);
        end
    endtask

    // -----------------------------------------------------------------------
    // Trim watch
    // -----------------------------------------------------------------------

    // trim_q at every strobe of the latest conversion, which is what the
    // preamplifier's loads see while each bit is decided
    int         decisions;
    logic [4:0] decision_trim;
    bit         decision_steady;

    always @(posedge sample) decisions = 0;

    always @(posedge strobe) begin
        if (decisions == 0) begin
            decision_trim   = trim_q;
            decision_steady = 1'b1;
        end else begin
            decision_steady &= (trim_q === decision_trim);
        end
        decisions++;
    end

    // The register may move only with eoc, on the edge that ends the last bit,
    // or with rst_n
    int trim_strays;

    always @(trim_q) begin
        #1;
        if (rst_n === 1'b1 && eoc !== 1'b1) trim_strays++;
    end

    task automatic check_decisions(string name, logic [4:0] word);
        check(name, decisions == 8 && decision_steady && decision_trim === word,
              $sformatf("%0d strobes, trim_q %0d, steady %b, expected %0d", decisions, decision_trim,
                        decision_steady, word));
    endtask
