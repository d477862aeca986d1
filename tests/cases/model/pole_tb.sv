`timescale 1ns / 1ps
// Output pole and code response of the model: a level step at 200.25 ns, an intercept-code step at 400.25 ns

`ifndef BOSUN_PARAMS
`define BOSUN_PARAMS "model_params.txt"
`endif

module pole_tb;

    real pin_dbm = -40.0;
    real vout;
    logic [5:0] icp = 6'd32;

    bosun_model #(.PARAMS(`BOSUN_PARAMS)) model (
        .pin_dbm(pin_dbm),
        .en     (1'b1),
        .slp    (6'd32),
        .icp    (icp),
        .vout   (vout)
    );

    // Changes come a quarter nanosecond off the model's 0.5 ns updates, so none races an update.
    initial begin
        #0.25;
        $display("start = %.9f", vout);
        #200.0;
        $display("before = %.9f", vout);
        pin_dbm = -20.0;
        #5.0;
        $display("after_5ns = %.9f", vout);
        #195.0;
        $display("settled = %.9f", vout);
        icp = 6'd40;
        #200.0;
        $display("icp_40 = %.9f", vout);
        $finish;
    end

endmodule
