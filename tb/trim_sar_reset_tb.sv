`timescale 1ns / 1ps
// Reset test of trim_sar, which counts every output bit that is unknown from the first clock edge in reset on
module trim_sar_reset_tb #(
    // 0 leaves trim_sar at its own default, as a gate-level netlist has no parameter
    parameter int SETTLE_CYCLES = 0
);

    localparam real CLOCK_NS = 50.0;
    localparam int  RESET_CYCLES = 4;
    localparam int  RUN_CYCLES = 3000;

    int seed = 1;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       start = 1'bx;
    logic       cmp = 1'bz;
    logic [5:0] icp;
    logic       cmp_clk;
    logic       done;

    if (SETTLE_CYCLES > 0) begin : sar
        trim_sar #(.SETTLE_CYCLES(SETTLE_CYCLES)) dut (.clk, .rst_n, .start, .cmp, .icp, .cmp_clk, .done);
    end else begin : sar
        trim_sar dut (.clk, .rst_n, .start, .cmp, .icp, .cmp_clk, .done);
    end

    always #(CLOCK_NS / 2.0) clk = ~clk;

    // unknown output bits
    bit armed = 1'b0;
    int unknown_bits = 0;
    int unknown_at_start = 0;
    int samples = 0;
    int searches = 0;
    int strobes = 0;

    function automatic int unknowns(input logic [7:0] value);
        int count = 0;
        for (int i = 0; i < 8; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
        return count;
    endfunction

    task automatic tally();
        int count;
        count = unknowns({icp, cmp_clk, done});
        samples++;
        if (count > 0 && unknown_bits < 20)
            $display("unknown output at %.3f ns: icp %b, cmp_clk %b, done %b", $realtime, icp, cmp_clk, done);
        unknown_bits += count;
    endtask

    // Check 1 ps after every output change and every clock edge, so zero-delay gates have settled.
    always @(posedge clk) if (!armed && rst_n === 1'b0) #0.001 armed = 1'b1;
    always @(icp, cmp_clk, done) if (armed) #0.001 tally();
    always @(clk) if (armed) #0.001 tally();

    always @(posedge done) if (armed) searches++;
    always @(posedge cmp_clk) if (armed) strobes++;

    // a pin that floats reads 0, 1, X or Z
    function automatic logic floating();
        case ($dist_uniform(seed, 0, 3))
            0: return 1'b0;
            1: return 1'b1;
            2: return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    task automatic reset_with_floating_inputs(input int cycles);
        rst_n = 1'b0;
        repeat (2 * cycles) begin
            @(clk) #(CLOCK_NS / 4.0);
            start = floating();
            cmp = floating();
        end
        @(negedge clk);
        start = $dist_uniform(seed, 0, 1);
        cmp = $dist_uniform(seed, 0, 1);
        rst_n = 1'b1;
    endtask

    initial begin
        void'($value$plusargs("seed=%d", seed));

        // before reset, with the tester's pins still floating
        repeat (2) begin
            @(negedge clk);
            start = floating();
            cmp = floating();
        end
        unknown_at_start = unknowns({icp, cmp_clk, done});
        reset_with_floating_inputs(RESET_CYCLES);

        // Random inputs, changed away from the rising edge, start searches with random decisions.
        for (int cycle = 0; cycle < RUN_CYCLES; cycle++) begin
            @(posedge clk) #(CLOCK_NS * $itor($dist_uniform(seed, 10, 90)) / 100.0);
            start = $dist_uniform(seed, 0, 3) == 0;
            cmp = $dist_uniform(seed, 0, 1);
            if (cycle == RUN_CYCLES / 2) reset_with_floating_inputs(2);
        end

        $display("output bits unknown before reset: %0d of 8", unknown_at_start);
        $display("searches %0d, strobes %0d, samples %0d", searches, strobes, samples);
        $display("x_after_reset = %0d", unknown_bits);
        $finish;
    end

endmodule
