`timescale 1ns / 1ps
// Input-level sweep of the model at fixed codes, one averaged VOUT a level, for the model bench

// Icarus cannot pass a string parameter on to an instance, so the parameter file comes as a macro.
`ifndef BOSUN_PARAMS
`define BOSUN_PARAMS "model_params.txt"
`endif

module bosun_sweep #(
    parameter real   FREQ_HZ = 2.4e9,
    parameter int    SEED = 1
);

    real pin_dbm = -200.0;
    real vout;
    logic [5:0] slp = 6'd32;
    logic [5:0] icp = 6'd32;

    bosun_model #(.PARAMS(`BOSUN_PARAMS), .FREQ_HZ(FREQ_HZ), .SEED(SEED)) model (
        .pin_dbm(pin_dbm),
        .en     (1'b1),
        .slp    (slp),
        .icp    (icp),
        .vout   (vout)
    );

    // sweep settings
    int  first_dbm = -70;
    int  last_dbm = 5;
    int  step_db = 1;
    int  code_slp = 32;
    int  code_icp = 32;
    real level_ns = 60.0;
    real average_ns = 30.0;
    real sample_ns = 0.5;

    real sum;
    int  count;

    initial begin
        void'($value$plusargs("first=%d", first_dbm));
        void'($value$plusargs("last=%d", last_dbm));
        void'($value$plusargs("step=%d", step_db));
        void'($value$plusargs("slp=%d", code_slp));
        void'($value$plusargs("icp=%d", code_icp));
        void'($value$plusargs("level_ns=%f", level_ns));
        void'($value$plusargs("average_ns=%f", average_ns));
        if (step_db <= 0 || last_dbm < first_dbm || average_ns > level_ns)
            $fatal(1, "bosun_sweep: bad sweep settings");
        slp = code_slp;
        icp = code_icp;

        for (int level = first_dbm; level <= last_dbm; level += step_db) begin
            pin_dbm = level;
            #(level_ns - average_ns);
            sum = 0.0;
            count = 0;
            repeat ($rtoi(average_ns / sample_ns)) begin
                #(sample_ns);
                sum = sum + vout;
                count++;
            end
            $display("model at %0d dBm: %.6f V", level, sum / count);
        end
        $finish;
    end

endmodule
