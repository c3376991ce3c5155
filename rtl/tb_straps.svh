// ---------------------------------------------------------------------------
// tb_straps.svh    strap and reset steps shared by the testbenches
// ---------------------------------------------------------------------------

    task automatic set_straps(int por, int bor, int count_strap, bit mode, bit channel);
        por_sel  = 4'(por);
        bor_sel  = 2'(bor);
        debounce = 5'(count_strap);
        test     = mode;
        test_ch  = channel;
    endtask

    // Reset for three cycles, moved away from both clock edges
    task automatic reset_controller();
        @(negedge clk);
        #STRAP_DELAY;
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        #STRAP_DELAY;
        rst_n = 1'b1;
    endtask
