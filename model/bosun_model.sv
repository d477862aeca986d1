`timescale 1ns / 1ps
// Real-number model of BOSUN-DETECT: the carrier is followed through the input network and five tanh stages as
// sampled values over one cycle, and seven tanh^2 detectors average it into the summing-node current.
// The output amplifier turns that current into VOUT with R_F of the slope code, the ladder current of the intercept
// code, V_REF and the temperature term, and VOUT follows through a first-order pole updated every UPDATE_NS.
// Every number comes from the parameter file that the model bench writes from its block benches at one corner.
module bosun_model #(
    parameter string PARAMS = "model_params.txt",
    parameter real   FREQ_HZ = 2.4e9,
    parameter int    SEED = 1
) (
    input  real        pin_dbm,
    input  logic       en,
    input  logic [5:0] slp,
    input  logic [5:0] icp,
    output real        vout
);

    localparam int  SAMPLES = 64;
    localparam real UPDATE_NS = 0.5;
    localparam real NO_CARRIER_DBM = -200.0;
    localparam real PI = 3.14159265358979;
    localparam int  STAGES = 5;
    localparam int  CODES = 64;

    // parameters from the file
    real freq_hz;
    real input_gain;
    real tap_gain;
    real stage_gain [1:STAGES];
    real stage_limit_v [1:STAGES];
    real det_top_id_a, det_top_knee_v;
    real det0_id_a, det0_knee_v;
    real det_id_a, det_knee_v;
    real fold_gain;
    real standing_a;
    real vref_v;
    real rf_ohm [0:CODES-1];
    real ladder_a [0:CODES-1];
    real fixed_a;
    real temp_a;
    real feedback_c_f;
    real noise_v;

    // parameter file
    // A table has one name a code, with the code in two digits (rf_ohm_05).
    localparam int SCALARS = 26;
    string scalar_names [0:SCALARS-1] = '{
        "freq_hz", "input_gain", "tap_gain",
        "stage1_gain", "stage2_gain", "stage3_gain", "stage4_gain", "stage5_gain",
        "stage1_limit_v", "stage2_limit_v", "stage3_limit_v", "stage4_limit_v", "stage5_limit_v",
        "det_top_id_a", "det_top_knee_v", "det0_id_a", "det0_knee_v", "det_id_a", "det_knee_v",
        "fold_gain", "standing_a", "vref_v", "fixed_a", "temp_a", "feedback_c_f", "noise_v"
    };

    bit scalar_seen [0:SCALARS-1];
    bit rf_seen [0:CODES-1];
    bit ladder_seen [0:CODES-1];

    function automatic bit is_number(input string text);
        int i = 0;
        int mantissa = 0;
        int exponent = 0;
        if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
        while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
            i++;
            mantissa++;
        end
        if (i < text.len() && text[i] == ".") begin
            i++;
            while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
                i++;
                mantissa++;
            end
        end
        if (mantissa == 0) return 0;
        if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
            i++;
            if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
            while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
                i++;
                exponent++;
            end
            if (exponent == 0) return 0;
        end
        return i == text.len();
    endfunction

    function automatic int table_code(input string name, input string prefix);
        string digits;
        if (name.len() != prefix.len() + 2 || name.substr(0, prefix.len() - 1) != prefix) return -1;
        digits = name.substr(prefix.len(), prefix.len() + 1);
        if (digits[0] < "0" || digits[0] > "9" || digits[1] < "0" || digits[1] > "9") return -1;
        return digits.atoi();
    endfunction

    task automatic store_scalar(input int index, input real value);
        case (index)
            0: freq_hz = value;
            1: input_gain = value;
            2: tap_gain = value;
            3, 4, 5, 6, 7: stage_gain[index - 2] = value;
            8, 9, 10, 11, 12: stage_limit_v[index - 7] = value;
            13: det_top_id_a = value;
            14: det_top_knee_v = value;
            15: det0_id_a = value;
            16: det0_knee_v = value;
            17: det_id_a = value;
            18: det_knee_v = value;
            19: fold_gain = value;
            20: standing_a = value;
            21: vref_v = value;
            22: fixed_a = value;
            23: temp_a = value;
            24: feedback_c_f = value;
            25: noise_v = value;
            default: $fatal(1, "bosun_model: no scalar %0d", index);
        endcase
    endtask

    task automatic store(input string name, input real value);
        int code;
        for (int i = 0; i < SCALARS; i++)
            if (name == scalar_names[i]) begin
                if (scalar_seen[i]) $fatal(1, "bosun_model: %s given twice in %s", name, PARAMS);
                scalar_seen[i] = 1;
                store_scalar(i, value);
                return;
            end
        code = table_code(name, "rf_ohm_");
        if (code >= 0 && code < CODES) begin
            if (rf_seen[code]) $fatal(1, "bosun_model: %s given twice in %s", name, PARAMS);
            rf_seen[code] = 1;
            rf_ohm[code] = value;
            return;
        end
        code = table_code(name, "ladder_a_");
        if (code >= 0 && code < CODES) begin
            if (ladder_seen[code]) $fatal(1, "bosun_model: %s given twice in %s", name, PARAMS);
            ladder_seen[code] = 1;
            ladder_a[code] = value;
            return;
        end
        $fatal(1, "bosun_model: unknown parameter %s in %s", name, PARAMS);
    endtask

    task automatic read_parameters;
        int fd, count, line_number;
        string line, name, value_text, extra;
        fd = $fopen(PARAMS, "r");
        if (fd == 0) $fatal(1, "bosun_model: cannot open parameter file %s", PARAMS);
        line_number = 0;
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0) break;
            line_number++;
            name = "";
            value_text = "";
            extra = "";
            count = $sscanf(line, "%s %s %s", name, value_text, extra);
            if (count <= 0 || name.len() == 0 || name[0] == "#") continue;
            if (count != 2 || !is_number(value_text))
                $fatal(1, "bosun_model: %s line %0d is not a name and a number: %s", PARAMS, line_number, line);
            store(name, value_text.atoreal());
        end
        $fclose(fd);

        for (int i = 0; i < SCALARS; i++)
            if (!scalar_seen[i]) $fatal(1, "bosun_model: %s has no %s", PARAMS, scalar_names[i]);
        for (int i = 0; i < CODES; i++) begin
            if (!rf_seen[i]) $fatal(1, "bosun_model: %s has no rf_ohm_%02d", PARAMS, i);
            if (!ladder_seen[i]) $fatal(1, "bosun_model: %s has no ladder_a_%02d", PARAMS, i);
            if (!(rf_ohm[i] > 0.0)) $fatal(1, "bosun_model: rf_ohm_%02d must be positive", i);
        end
        if (!(feedback_c_f > 0.0)) $fatal(1, "bosun_model: feedback_c_f must be positive");
        for (int k = 1; k <= STAGES; k++)
            if (!(stage_limit_v[k] > 0.0)) $fatal(1, "bosun_model: stage%0d_limit_v must be positive", k);
        if (!(det_knee_v > 0.0 && det0_knee_v > 0.0 && det_top_knee_v > 0.0))
            $fatal(1, "bosun_model: detector knees must be positive");
        if (noise_v < 0.0) $fatal(1, "bosun_model: noise_v must not be negative");

        // The stage gains and limits hold at the frequency they were measured at only.
        if (freq_hz <= 0.0 || (FREQ_HZ - freq_hz) > 1e-6 * freq_hz || (freq_hz - FREQ_HZ) > 1e-6 * freq_hz)
            $fatal(1, "bosun_model: %s was measured at %g Hz, the model runs at %g Hz", PARAMS, freq_hz, FREQ_HZ);
    endtask

    // seeded Gaussian noise, Box-Muller on $random
    int  seed_state;
    bit  spare_ready;
    real spare;

    function automatic real uniform();
        int r;
        r = $random(seed_state);
        return ((r & 32'h7fffffff) + 0.5) / 2147483648.0;
    endfunction

    function automatic real gaussian();
        real radius, angle;
        if (spare_ready) begin
            spare_ready = 0;
            return spare;
        end
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle = 2.0 * PI * uniform();
        spare = radius * $sin(angle);
        spare_ready = 1;
        return radius * $cos(angle);
    endfunction

    // one carrier cycle
    function automatic real detector(input real x, input real id_a, input real knee_v);
        real t;
        t = $tanh(x / knee_v);
        return id_a * t * t;
    endfunction

    // Summing-node current that the detectors pull, averaged over one cycle. The chain is odd and every detector
    // even, so a quarter cycle of SAMPLES points holds the whole average at four times the density.
    function automatic real detector_current(input real dbm);
        real emf_peak, emf, stage_input, tap_input, sum;
        sum = 0.0;
        emf_peak = (dbm <= NO_CARRIER_DBM) ? 0.0 : 2.0 * $sqrt(0.1 * $pow(10.0, dbm / 10.0));
        for (int n = 0; n < SAMPLES; n++) begin
            emf = emf_peak * $sin(0.5 * PI * (n + 0.5) / SAMPLES);
            if (noise_v > 0.0) emf = emf + noise_v * gaussian();
            stage_input = input_gain * emf;
            tap_input = tap_gain * emf;
            sum = sum + detector(tap_input, det_top_id_a, det_top_knee_v)
                      + detector(stage_input, det0_id_a, det0_knee_v);
            for (int k = 1; k <= STAGES; k++) begin
                stage_input = stage_limit_v[k] * $tanh(stage_gain[k] * stage_input / stage_limit_v[k]);
                sum = sum + detector(stage_input, det_id_a, det_knee_v);
            end
        end
        return standing_a + fold_gain * sum / SAMPLES;
    endfunction

    // codes, held at their last known value while a bit is unknown
    int  slope_code = 32;
    int  intercept_code = 32;
    bit  unknown_told = 0;

    task automatic take_codes;
        if ($isunknown(slp) || $isunknown(icp)) begin
            if (!unknown_told) $display("bosun_model: slp %b or icp %b unknown at %0t, last codes held", slp, icp, $time);
            unknown_told = 1;
        end else begin
            slope_code = slp;
            intercept_code = icp;
        end
    endtask

    function automatic real settled_vout();
        real current;
        if (en !== 1'b1) return 0.0;
        current = detector_current(pin_dbm) - fixed_a - ladder_a[intercept_code] + temp_a;
        return vref_v + rf_ohm[slope_code] * current;
    endfunction

    // output pole
    real target;
    real decay;

    initial begin
        vout = 0.0;
        seed_state = SEED;
        spare_ready = 0;
        read_parameters();

        // The first value is the settled one, so the output is valid from time 0.
        #0;
        take_codes();
        vout = settled_vout();
        forever begin
            #(UPDATE_NS);
            take_codes();
            target = settled_vout();
            decay = $exp(-UPDATE_NS * 1e-9 / (rf_ohm[slope_code] * feedback_c_f));
            vout = target + (vout - target) * decay;
        end
    end

endmodule
