// ---------------------------------------------------------------------------
// ilitrip_ctrl.sv    SAR sequencer and brown-out reset monitor
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module ilitrip_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic       test_ch,
    input  logic [3:0] por_sel,
    input  logic [1:0] bor_sel,
    input  logic [4:0] debounce,
    input  logic [4:0] trim,
    input  logic       cmp,
    output logic       sample,
    output logic       sample_top,
    output logic       cmp_en,
    output logic       strobe,
    output logic [7:0] dac,
    output logic       mux_sel,
    output logic       soft_rst_n,
    output logic       cnt_en,
    output logic       eoc,
    output logic       vc_bat_mux,
    output logic [7:0] out,
    output logic       data_en,
    output logic [4:0] trim_q
);

    // -----------------------------------------------------------------------
    // Reset synchroniser
    // -----------------------------------------------------------------------

    logic [1:0] reset_pipe;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_pipe <= 2'b00;
        else        reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign reset_n = reset_pipe[1];

    // -----------------------------------------------------------------------
    // Conversion sequencer
    // -----------------------------------------------------------------------

    localparam logic [3:0] FIRST_BIT_CYCLE = 4'd3;
    localparam logic [3:0] LAST_BIT_CYCLE  = 4'd10;
    localparam logic [3:0] LAST_CYCLE      = 4'd11;
    localparam logic [7:0] MSB_TRIAL       = 8'h80;

    logic [3:0] cycle;
    logic       bit_cycle;
    logic       conversion_end;
    logic [7:0] trial;
    logic [7:0] decided;
    logic       top_set, top_clear;
    logic       strobe_set, strobe_clear;

    assign bit_cycle      = (cycle >= FIRST_BIT_CYCLE) && (cycle <= LAST_BIT_CYCLE);
    assign conversion_end = (cycle == LAST_BIT_CYCLE);
    assign trial          = bit_cycle ? (MSB_TRIAL >> (cycle - FIRST_BIT_CYCLE)) : 8'h00;
    assign decided        = cmp ? dac : (dac & ~trial);

    // The reset value sits at the last cycle, so the first rising edge after
    // reset starts a conversion at cycle 0.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            cycle        <= LAST_CYCLE;
            sample       <= 1'b0;
            cmp_en       <= 1'b0;
            dac          <= 8'h00;
            eoc          <= 1'b0;
            top_set      <= 1'b0;
            strobe_clear <= 1'b0;
        end else begin
            cycle        <= (cycle == LAST_CYCLE) ? 4'd0 : cycle + 4'd1;
            eoc          <= conversion_end;
            strobe_clear <= strobe_set;

            if (cycle == LAST_CYCLE) begin
                sample  <= 1'b1;
                top_set <= ~top_clear;
            end

            if (cycle == 4'd1) cmp_en <= 1'b1;
            if (conversion_end) cmp_en <= 1'b0;

            if (cycle == 4'd2) begin
                sample <= 1'b0;
                dac    <= MSB_TRIAL;
            end else if (bit_cycle) begin
                dac <= decided | (trial >> 1);
            end
        end
    end

    // Falling-edge halves of sample_top and strobe
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            top_clear  <= 1'b0;
            strobe_set <= 1'b0;
        end else begin
            if (cycle == 4'd2) top_clear <= top_set;
            if (bit_cycle) strobe_set <= ~strobe_clear;
        end
    end

    // Each pulse is the XOR of a rising-edge and a falling-edge flop. Only one
    // of the pair moves at any edge, so the switch drives never glitch.
    assign sample_top = top_set ^ top_clear;
    assign strobe     = strobe_set ^ strobe_clear;

    // -----------------------------------------------------------------------
    // Strap and trim registers
    // -----------------------------------------------------------------------

    logic       straps_loaded;
    logic       test_reg;
    logic [3:0] por_reg;
    logic [1:0] bor_reg;
    logic [4:0] debounce_reg;
    logic       mode_change;

    // The trim loads with the straps on the edge that ends the last bit, so a
    // fuse change never reaches the preamplifier inside a conversion.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            straps_loaded <= 1'b0;
            test_reg      <= 1'b0;
            por_reg       <= 4'd0;
            bor_reg       <= 2'd0;
            debounce_reg  <= 5'd0;
            trim_q        <= 5'd0;
        end else if (conversion_end) begin
            straps_loaded <= 1'b1;
            test_reg      <= test;
            por_reg       <= por_sel;
            bor_reg       <= bor_sel;
            debounce_reg  <= debounce;
            trim_q        <= trim;
        end
    end

    assign mode_change = (test != test_reg);

    // -----------------------------------------------------------------------
    // Threshold codes, round(V x 256 / 1500 mV)
    // -----------------------------------------------------------------------

    logic [7:0] por_code;
    logic [7:0] bor_code;

    always_comb begin
        case (por_reg)
            4'd0:    por_code = 8'd119;  //  700 mV
            4'd1:    por_code = 8'd123;  //  720 mV
            4'd2:    por_code = 8'd126;  //  740 mV
            4'd3:    por_code = 8'd130;  //  760 mV
            4'd4:    por_code = 8'd133;  //  780 mV
            4'd5:    por_code = 8'd137;  //  800 mV
            4'd6:    por_code = 8'd140;  //  820 mV
            4'd7:    por_code = 8'd143;  //  840 mV
            4'd8:    por_code = 8'd147;  //  860 mV
            4'd9:    por_code = 8'd150;  //  880 mV
            4'd10:   por_code = 8'd154;  //  900 mV
            4'd11:   por_code = 8'd157;  //  920 mV
            4'd12:   por_code = 8'd160;  //  940 mV
            4'd13:   por_code = 8'd164;  //  960 mV
            4'd14:   por_code = 8'd167;  //  980 mV
            default: por_code = 8'd171;  // 1000 mV
        endcase

        case (bor_reg)
            2'd0:    bor_code = 8'd150;  //  880 mV
            2'd1:    bor_code = 8'd155;  //  910 mV
            2'd2:    bor_code = 8'd160;  //  940 mV
            default: bor_code = 8'd166;  //  970 mV
        endcase
    end

    // -----------------------------------------------------------------------
    // Reset monitor
    // -----------------------------------------------------------------------

    logic       released, released_next;
    logic       armed, armed_next;
    logic [4:0] count, count_next;
    logic [4:0] arm_count, arm_count_next;
    logic [4:0] count_limit;
    logic [7:0] bor_above;
    logic [7:0] release_code;
    logic [7:0] assert_code;
    logic       cell_decision;
    logic       toward;

    // Test mode confirms after two codes whatever the debounce strap says
    assign count_limit   = test_reg ? 5'd1 : debounce_reg;
    assign bor_above     = bor_code + 8'd1;
    assign cell_decision = conversion_end && straps_loaded && !mode_change && !mux_sel;

    always_comb begin
        released_next  = released;
        armed_next     = armed;
        count_next     = count;
        arm_count_next = arm_count;
        release_code   = por_code;
        assert_code    = por_code - 8'd1;
        toward         = 1'b0;

        // A change of test mode clears both counts, and the code that ends
        // the old mode makes no decision.
        if (conversion_end && straps_loaded && mode_change) begin
            count_next     = 5'd0;
            arm_count_next = 5'd0;
        end else if (cell_decision) begin

            // Arming count
            if (!released || armed) begin
                arm_count_next = 5'd0;
            end else if (decided < bor_code) begin
                arm_count_next = 5'd0;
            end else if (arm_count >= count_limit) begin
                arm_count_next = 5'd0;
                armed_next     = 1'b1;
            end else begin
                arm_count_next = arm_count + 5'd1;
            end

            // Thresholds of the new armed state
            if (armed_next) begin
                release_code = (por_code > bor_above) ? por_code : bor_above;
                assert_code  = bor_code;
            end

            // Debounce count. The code that sets armed is at or above the
            // BOR code, so it never counts toward an assert.
            toward = released ? (decided < assert_code) : (decided >= release_code);

            if (!toward) begin
                count_next = 5'd0;
            end else if (count >= count_limit) begin
                count_next    = 5'd0;
                released_next = !released;
            end else begin
                count_next = count + 5'd1;
            end
        end
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            released  <= 1'b0;
            armed     <= 1'b0;
            count     <= 5'd0;
            arm_count <= 5'd0;
            cnt_en    <= 1'b0;
        end else begin
            released  <= released_next;
            armed     <= armed_next;
            count     <= count_next;
            arm_count <= arm_count_next;
            cnt_en    <= (count_next != 5'd0);
        end
    end

    // Gated by the pin itself, so the SoC is held while vdd ramps whatever
    // the flip-flops hold.
    assign soft_rst_n = released & rst_n;

    // -----------------------------------------------------------------------
    // Channel and data output
    // -----------------------------------------------------------------------

    logic out_fresh;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            mux_sel    <= 1'b0;
            vc_bat_mux <= 1'b0;
            out        <= 8'h00;
            out_fresh  <= 1'b0;
            data_en    <= 1'b0;
        end else begin
            data_en <= 1'b0;

            if (conversion_end) begin
                vc_bat_mux <= mux_sel;
                mux_sel    <= test ? test_ch : ~mux_sel;
                if (straps_loaded && (test_reg || mux_sel)) begin
                    out       <= decided;
                    out_fresh <= 1'b1;
                end
            end

            // data_en rises at the seventh rising edge after out is loaded
            if (cycle == 4'd5 && out_fresh) begin
                data_en   <= 1'b1;
                out_fresh <= 1'b0;
            end
        end
    end

endmodule
