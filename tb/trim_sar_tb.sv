`timescale 1ns / 1ps
// Self-checking testbench of trim_sar searching the intercept code on the real-number model
module trim_sar_tb;

    localparam real TARGET_V = 1.000;
    localparam real HALF_STEP_V = 0.0029;
    localparam real SLOPE_V_DB = 0.020;
    localparam real LEVEL_DBM = -30.0;
    localparam real REFERENCE_V = TARGET_V - HALF_STEP_V;
    localparam real CLOCK_NS = 50.0;
    localparam real COMPARE_NS = 2.0;
    localparam int  BITS = 6;

    // Two searches share the model and its sweeps: one set up as the trim bench, one at trim_sar's default.
    localparam int TRIM_SETTLE_CYCLES = 2;
    localparam int TRIM = 0;
    localparam int OWN = 1;
    string setting [2] = '{"trim setting", "default setting"};

    // Each code of a sweep settles for over four output time constants from a one-code step, then eight
    // readings are averaged against the model's noise. A late and longer reading of the last code checks the
    // settling, within a quarter step since the model's noise is about 0.4 mV rms.
    localparam real FIRST_CODE_NS = 200.0;
    localparam real CODE_NS = 30.0;
    localparam real SAMPLE_NS = 0.5;
    localparam int  AVERAGE_SAMPLES = 8;
    localparam real LATE_NS = 200.0;
    localparam int  LATE_SAMPLES = 32;

    int seed = 1;
    int seeded_cases = 4;

    // pins
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [1:0] starts = 2'b00;
    logic       cmp = 1'b0;
    wire  [5:0] trim_icp, own_icp;
    wire  [1:0] cmp_clks, dones;
    wire  [11:0] icps = {own_icp, trim_icp};

    trim_sar #(.SETTLE_CYCLES(TRIM_SETTLE_CYCLES)) trim_dut (
        .clk, .rst_n, .start(starts[TRIM]), .cmp, .icp(trim_icp), .cmp_clk(cmp_clks[TRIM]), .done(dones[TRIM])
    );

    trim_sar own_dut (
        .clk, .rst_n, .start(starts[OWN]), .cmp, .icp(own_icp), .cmp_clk(cmp_clks[OWN]), .done(dones[OWN])
    );

    int settle [2];

    always #(CLOCK_NS / 2.0) clk = ~clk;

    // the model sees the sweep or the active search
    int         active = TRIM;
    logic       sweeping = 1'b1;
    logic [5:0] sweep_code = 6'd32;
    wire  [5:0] icp = sweeping ? sweep_code : icps[6 * active +: 6];

    real pin_dbm = LEVEL_DBM;
    real cmp_ref = REFERENCE_V;
    real offset_v = 0.0;
    real vout;

    // The model reads model_params.txt from the run folder. Icarus cannot hand a string parameter on to it.
    bosun_model model (
        .pin_dbm(pin_dbm),
        .en     (1'b1),
        .slp    (6'd32),
        .icp    (icp),
        .vout   (vout)
    );

    // comparator with offset, decision on the rising strobe
    always @(posedge cmp_clks[TRIM], posedge cmp_clks[OWN]) cmp <= #(COMPARE_NS) (vout > cmp_ref + offset_v);

    // checks
    string case_name = "reset";
    int    checks = 0;
    int    failures = 0;
    int    cases = 0;
    int    searches = 0;
    int    exact = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAILED %s: %s", case_name, what);
        end
    endtask

    // strobes, each against the last code change of its own search
    int      strobes [2] = '{0, 0};
    realtime code_changed [2] = '{0.0, 0.0};
    realtime strobe_rose [2] = '{-1.0, -1.0};

    for (genvar g = 0; g < 2; g++) begin : watch
        always @(icps[6 * g +: 6]) code_changed[g] = $realtime;

        always @(posedge cmp_clks[g]) begin
            strobes[g]++;
            strobe_rose[g] = $realtime;
            check(rst_n === 1'b1, "strobe during reset");
            check(g == active && !sweeping, "strobe from the idle search");
            check($realtime - code_changed[g] > settle[g] * CLOCK_NS - 0.01,
                  $sformatf("strobe %.1f ns after a code change, %0d cycles wanted",
                            $realtime - code_changed[g], settle[g]));
        end

        always @(negedge cmp_clks[g]) begin
            if (strobe_rose[g] >= 0.0)
                check($realtime - strobe_rose[g] > CLOCK_NS - 0.01 && $realtime - strobe_rose[g] < CLOCK_NS + 0.01,
                      $sformatf("strobe %.1f ns wide", $realtime - strobe_rose[g]));
            strobe_rose[g] = -1.0;
        end
    end

    // seeded draws
    function automatic real uniform(input real low, input real high);
        return low + (high - low) * $itor($dist_uniform(seed, 0, 1000000)) / 1.0e6;
    endfunction

    // model sweep: VOUT at every code at one level, and the step at the trim level
    real readings [64];
    real step_v = 0.0;

    task automatic sweep(input real level_dbm);
        real sum;
        real late;

        case_name = $sformatf("sweep at %.2f dBm", level_dbm);
        pin_dbm = level_dbm;
        sweeping = 1'b1;
        for (int code = 0; code < 64; code++) begin
            sweep_code = code[5:0];
            #(code == 0 ? FIRST_CODE_NS : CODE_NS);
            sum = 0.0;
            for (int n = 0; n < AVERAGE_SAMPLES; n++) begin
                #(SAMPLE_NS);
                sum += vout;
            end
            readings[code] = sum / AVERAGE_SAMPLES;
        end

        #(LATE_NS);
        sum = 0.0;
        for (int n = 0; n < LATE_SAMPLES; n++) begin
            #(SAMPLE_NS);
            sum += vout;
        end
        late = sum / LATE_SAMPLES;
        sweeping = 1'b0;

        if (step_v == 0.0) begin
            step_v = (readings[0] - readings[63]) / 63.0;
            check(step_v > 0.0, $sformatf("VOUT at code 0 %.4f V, at code 63 %.4f V", readings[0], readings[63]));
            $display("model at %.2f dBm: %.4f V at code 0, %.4f V at code 63, %.2f mV a step", level_dbm,
                     readings[0], readings[63], step_v * 1.0e3);
        end
        check(late - readings[63] < 0.25 * step_v && readings[63] - late < 0.25 * step_v,
              $sformatf("code 63 read %.5f V in the sweep and %.5f V later", readings[63], late));
    endtask

    function automatic int nearest(input real target);
        int best = 0;
        for (int code = 1; code < 64; code++)
            if ((readings[code] - target) ** 2 < (readings[best] - target) ** 2) best = code;
        return best;
    endfunction

    // one search from a start pulse of hold cycles, the code found and the checks on the way
    task automatic search(input int which, input int hold, output int found);
        int         strobes_before;
        int         cycles;
        int         limit;
        logic [5:0] held;
        logic [6:0] idle;

        strobes_before = strobes[which];
        limit = BITS * (settle[which] + 1) + 1;
        idle = which == TRIM ? {dones[OWN], own_icp} : {dones[TRIM], trim_icp};

        @(negedge clk) starts[which] = 1'b1;
        @(posedge clk) #1;
        check(dones[which] === 1'b0, "done still high after start");
        cycles = 0;
        while (dones[which] !== 1'b1 && cycles < limit + 8) begin
            if (cycles == hold - 1) starts[which] = 1'b0;
            @(posedge clk) #1;
            cycles++;
        end
        check(dones[which] === 1'b1, $sformatf("no done %0d cycles after start", cycles));
        check(cycles <= limit, $sformatf("search took %0d cycles, %0d allowed", cycles, limit));
        check(strobes[which] - strobes_before == BITS, $sformatf("%0d strobes in a search",
                                                                  strobes[which] - strobes_before));
        found = icps[6 * which +: 6];

        // the result holds, with start still high or released
        held = icps[6 * which +: 6];
        while (cycles < hold) begin
            @(posedge clk) #1;
            cycles++;
        end
        @(negedge clk) starts[which] = 1'b0;
        repeat (2) @(posedge clk) #1;
        check(dones[which] === 1'b1 && icps[6 * which +: 6] === held, "result not held after done");
        check(strobes[which] - strobes_before == BITS, "strobe after done without a new start");
        check((which == TRIM ? {dones[OWN], own_icp} : {dones[TRIM], trim_icp}) === idle,
              "the idle search moved");
    endtask

    // reset a few cycles into a search; both searches must return to the nominal code
    task automatic interrupted(input int which, input int after);
        int strobes_before;

        @(negedge clk) starts[which] = 1'b1;
        @(negedge clk) starts[which] = 1'b0;
        repeat (after) @(negedge clk);
        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        check(icps === {2{6'd32}} && dones === 2'b00 && cmp_clks === 2'b00,
              $sformatf("icp %b, done %b, cmp_clk %b in reset", icps, dones, cmp_clks));
        strobes_before = strobes[which];
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        check(strobes[which] == strobes_before && dones === 2'b00 && icps === {2{6'd32}},
              "search without start after reset");
    endtask

    task automatic run_case(input string name, input int which, input real reference_v, input real offset,
                            input int hold = 1, input int reset_after = 0, input int expect_code = -1,
                            input bit repeat_start = 1'b0);
        real target;
        int  expected;
        int  found;

        case_name = $sformatf("%s, %s (%.2f dBm, CMP_REF %.4f V, offset %.2f mV)", name, setting[which], pin_dbm,
                              reference_v, offset * 1.0e3);
        cases++;
        active = which;
        cmp_ref = reference_v;
        offset_v = offset;

        // the code nearest the target, where the comparator's offset moves the target with it
        target = reference_v + HALF_STEP_V + offset;
        expected = nearest(target);
        if (expect_code >= 0)
            check(expected == expect_code, $sformatf("the model puts code %0d nearest, %0d wanted", expected,
                                                     expect_code));

        if (reset_after > 0) interrupted(which, reset_after);

        for (int pass = 0; pass < (repeat_start ? 2 : 1); pass++) begin
            search(which, hold, found);
            check(found >= expected - 1 && found <= expected + 1,
                  $sformatf("found code %0d (%.4f V), nearest %0d (%.4f V) to %.4f V", found, readings[found],
                            expected, readings[expected], target));
            searches++;
            if (found == expected) exact++;
        end
    endtask

    initial begin
        real error_db;
        real offset;
        int  which;

        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("cases=%d", seeded_cases));
        settle[TRIM] = trim_dut.SETTLE_CYCLES;
        settle[OWN] = own_dut.SETTLE_CYCLES;
        $display("trim_sar at %.1f MHz with %0d and %0d settling cycles, seed %0d", 1.0e3 / CLOCK_NS, settle[TRIM],
                 settle[OWN], seed);

        // reset, then the nominal code until the first start
        repeat (3) @(negedge clk);
        check(icps === {2{6'd32}} && dones === 2'b00 && cmp_clks === 2'b00, "outputs in reset");
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        check(icps === {2{6'd32}} && dones === 2'b00 && strobes[TRIM] + strobes[OWN] == 0,
              "outputs before the first start");

        // Intercept errors at the trim level are made by moving CMP_REF, which shares one sweep.
        sweep(LEVEL_DBM);
        for (which = TRIM; which <= OWN; which++) begin
            run_case("nominal, started twice", which, REFERENCE_V, 0.0, .repeat_start(1'b1));
            run_case("intercept 9 dB high", which, REFERENCE_V + 9.0 * SLOPE_V_DB, 0.0);
            run_case("intercept 9 dB low", which, REFERENCE_V - 9.0 * SLOPE_V_DB, 0.0);
            run_case("clipped at 0", which, REFERENCE_V + 14.0 * SLOPE_V_DB, 0.0, .expect_code(0));
            run_case("clipped at 63", which, REFERENCE_V - 14.0 * SLOPE_V_DB, 0.0, .expect_code(63));
        end
        run_case("offset two steps up", TRIM, REFERENCE_V, 2.0 * step_v);
        run_case("offset two steps down", TRIM, REFERENCE_V, -2.0 * step_v);
        run_case("start held past done", TRIM, REFERENCE_V + 3.0 * SLOPE_V_DB, 0.0,
                 .hold(BITS * (settle[TRIM] + 1) + 4));
        run_case("reset before the last decision", TRIM, REFERENCE_V - 2.0 * SLOPE_V_DB, step_v,
                 .reset_after(BITS * (settle[TRIM] + 1) - 2));
        run_case("reset one cycle after start", OWN, REFERENCE_V - 5.0 * SLOPE_V_DB, -step_v, .reset_after(1));

        // seeded cases, alternating between the searches, half of them with a reset during the search
        for (int n = 0; n < seeded_cases; n++) begin
            which = n % 2;
            error_db = uniform(-9.0, 9.0);
            offset = uniform(-2.0, 2.0) * step_v;
            run_case($sformatf("seeded %0d", n), which, REFERENCE_V - error_db * SLOPE_V_DB, offset,
                     .hold($dist_uniform(seed, 1, 3)),
                     .reset_after((n / 2) % 2 == 1 ? $dist_uniform(seed, 1, BITS * (settle[which] + 1) - 1) : 0));
        end

        // intercept errors made by moving the applied level
        for (int side = -1; side <= 1; side += 2) begin
            sweep(LEVEL_DBM + side * 9.0);
            for (which = TRIM; which <= OWN; which++)
                run_case(side > 0 ? "level 9 dB high" : "level 9 dB low", which, REFERENCE_V,
                         uniform(-2.0, 2.0) * step_v);
        end

        $display("cases = %0d", cases);
        $display("searches = %0d", searches);
        $display("exact = %0d", exact);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
