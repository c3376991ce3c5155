// ---------------------------------------------------------------------------
// ilitrip_afe.sv    real-number model of the analog front end
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module ilitrip_afe (
    input  real        vcell,
    input  real        vpot,
    input  logic       mux_sel,
    input  logic       sample,
    input  logic       sample_top,
    input  logic       cmp_en,
    input  logic       strobe,
    input  logic [7:0] dac,
    input  logic [4:0] trim,
    output logic       cmp
);

    // -----------------------------------------------------------------------
    // Parameters, nominal unless +model_params names a file
    // -----------------------------------------------------------------------

    real divider_gain  = 0.6;
    real sampling_gain = 32.0 / 32.875;   // top-node volts per sampled volt
    real weight [8]    = '{1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0, 128.0};
    real top_offset_mv = 0.0;
    real cmp_offset_mv = 0.0;
    real cmp_noise_uv  = 0.0;
    real vref          = 0.9;
    real vcm           = 0.9;
    real vref_droop_mv = 0.0;

    // Threshold shift of each trim code from code 0, codes -15 to +15 at
    // index code + 15. A positive code lowers the threshold, so every code
    // transition moves up.
    real trim_shift_mv [31];
    bit  trim_given    [31];
    bit  trim_table    = 1'b1;   // cleared by a parameter file without trim shifts

    // Lint does not count the seed of $dist_normal as read.
    /* verilator lint_off UNUSEDSIGNAL */
    integer noise_seed;
    /* verilator lint_on UNUSEDSIGNAL */

    // Parameter file
    initial begin : read_parameters
        string  path;
        string  line;
        string  name;
        real    value;
        integer file;
        integer fields;
        integer trim_read;

        // nominal trim, 0.4 mV a step at tt
        for (int code = -15; code <= 15; code++) begin
            trim_shift_mv[code + 15] = -0.4 * code;
            trim_given[code + 15]    = 1'b0;
        end

        if ($value$plusargs("model_params=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) $fatal(1, "model parameters: cannot open %s", path);

            while ($fgets(line, file) != 0) begin
                fields = $sscanf(line, "%s = %f", name, value);
                if (fields <= 0 || name.substr(0, 0) == "#") continue;
                if (fields != 2) $fatal(1, "model parameters: unreadable line: %s", line);

                if      (name == "divider_gain")  divider_gain  = value;
                else if (name == "sampling_gain") sampling_gain = value;
                else if (name == "weight0")       weight[0]     = value;
                else if (name == "weight1")       weight[1]     = value;
                else if (name == "weight2")       weight[2]     = value;
                else if (name == "weight3")       weight[3]     = value;
                else if (name == "weight4")       weight[4]     = value;
                else if (name == "weight5")       weight[5]     = value;
                else if (name == "weight6")       weight[6]     = value;
                else if (name == "weight7")       weight[7]     = value;
                else if (name == "top_offset_mv") top_offset_mv = value;
                else if (name == "cmp_offset_mv") cmp_offset_mv = value;
                else if (name == "cmp_noise_uv")  cmp_noise_uv  = value;
                else if (name == "vref")          vref          = value;
                else if (name == "vcm")           vcm           = value;
                else if (name == "vref_droop_mv") vref_droop_mv = value;
                else if (!set_trim_shift(name, value)) $fatal(1, "model parameters: unknown name %s", name);
            end
            $fclose(file);

            // A file gives the shift of every code, or none, and then the
            // model runs at code 0 only.
            trim_read = 0;
            foreach (trim_given[index]) trim_read += trim_given[index];
            if (trim_read != 31 && trim_read != 0)
                $fatal(1, "model parameters: %0d trim shifts in %s, 31 or none expected", trim_read, path);
            trim_table = (trim_read == 31);
        end

        if (!$value$plusargs("model_seed=%d", noise_seed)) noise_seed = 1;
    end

    // Parameter name of a code's shift, such as trim_shift_minus15_mv
    function automatic string trim_shift_name(int code);
        if (code < 0) return $sformatf("trim_shift_minus%0d_mv", -code);
        if (code > 0) return $sformatf("trim_shift_plus%0d_mv", code);
        return "trim_shift_0_mv";
    endfunction

    function automatic bit set_trim_shift(string name, real value);
        for (int code = -15; code <= 15; code++)
            if (name == trim_shift_name(code)) begin
                trim_shift_mv[code + 15] = value;
                trim_given[code + 15]    = 1'b1;
                return 1'b1;
            end
        return 1'b0;
    endfunction

    // -----------------------------------------------------------------------
    // Divider and input mux
    // -----------------------------------------------------------------------

    real tap;
    real vin;

    assign tap = divider_gain * vcell;
    assign vin = mux_sel ? vpot : tap;

    // -----------------------------------------------------------------------
    // Capacitor array
    // -----------------------------------------------------------------------

    // The top node floats from the fall of sample_top, so the charge taken
    // then holds the input, even though the MSB-side plates follow vin until
    // sample falls.
    real vin_held;
    real reference;
    real lsb_step;
    real code_weight;
    real top;

    initial vin_held = 0.0;

    always @(negedge sample_top) vin_held <= vin;

    assign reference = vref - 1.0e-3 * vref_droop_mv;
    assign lsb_step  = sampling_gain * reference / 256.0;

    assign code_weight = (dac[7] ? weight[7] : 0.0) + (dac[6] ? weight[6] : 0.0)
                       + (dac[5] ? weight[5] : 0.0) + (dac[4] ? weight[4] : 0.0)
                       + (dac[3] ? weight[3] : 0.0) + (dac[2] ? weight[2] : 0.0)
                       + (dac[1] ? weight[1] : 0.0) + (dac[0] ? weight[0] : 0.0);

    // Charge balance of the top node
    always @* begin
        if (sample_top)
            top = vcm;
        else if (sample)
            top = vcm + 1.0e-3 * top_offset_mv + sampling_gain * (vin - vin_held);
        else
            top = vcm + 1.0e-3 * top_offset_mv + lsb_step * code_weight
                - sampling_gain * vin_held;
    end

    // -----------------------------------------------------------------------
    // Comparator
    // -----------------------------------------------------------------------

    // Sign and magnitude, trim[4] the sign. Minus zero inserts no segment, so
    // it is code 0.
    int trim_code;

    assign trim_code = trim[4] ? -int'(trim[3:0]) : int'(trim[3:0]);

    // $dist_normal works in integers, so the noise is drawn in nanovolts.
    function automatic real comparator_noise();
        return 1.0e-9 * $dist_normal(noise_seed, 0, $rtoi(1.0e3 * cmp_noise_uv));
    endfunction

    initial cmp = 1'b0;

    always @(posedge strobe) begin
        if (cmp_en && trim_code != 0 && !trim_table)
            $fatal(1, "trim code %0d with no trim table in the model parameters", trim_code);
        if (cmp_en)
            cmp <= (top - vcm + comparator_noise()) < 1.0e-3 * (cmp_offset_mv + trim_shift_mv[trim_code + 15]);
    end

endmodule
