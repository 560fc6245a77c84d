// Registered adder on a running clock, every input vector in turn, one per cycle.
`timescale 1ns / 1ps
module testbench;
    localparam LATENCY = 2;  // input and output registers
`ifdef CARRY
    localparam INPUTS = 2 * `WIDTH + 1;
`else
    localparam INPUTS = 2 * `WIDTH;
`endif

    reg               clk;
    reg  [`WIDTH-1:0] a, b;
    reg               cin;
    wire [`WIDTH-1:0] block_sum, reference_sum;
    wire              block_cout, reference_cout;
    supply1 VDD;
    supply0 VSS;

    `DUT dut (
        .clk(clk),
        .a(a),
        .b(b),
`ifdef CARRY
        .cin(cin),
`endif
        .sum(block_sum),
        .cout(block_cout)
`ifdef USE_POWER_PINS
        , .VDD(VDD), .VSS(VSS)
`endif
    );

    adder_reference #(.WIDTH(`WIDTH)) reference (
        .a(a), .b(b), .cin(cin), .sum(reference_sum), .cout(reference_cout));

    reg [`WIDTH:0] expected [0:LATENCY-1];
    integer cycle, stage, vectors, mismatches;

    initial clk = 1'b0;
    always #5 clk = ~clk;

    initial begin
        vectors = 0;
        mismatches = 0;
        cin = 1'b0;
        for (cycle = 0; cycle < (1 << INPUTS) + LATENCY; cycle = cycle + 1) begin
            @(negedge clk);
            if (cycle >= LATENCY) begin
                vectors = vectors + 1;
                // X or Z on an output counts as a mismatch
                if ({block_cout, block_sum} !== expected[LATENCY-1]) begin
                    mismatches = mismatches + 1;
                    if (mismatches <= 4)
                        $display("MISMATCH cycle %0d block=%b,%h reference=%b,%h", cycle,
                                 block_cout, block_sum, expected[LATENCY-1][`WIDTH],
                                 expected[LATENCY-1][`WIDTH-1:0]);
                end
            end
`ifdef CARRY
            {cin, b, a} = cycle;
`else
            {b, a} = cycle;
`endif
            #1;
            for (stage = LATENCY - 1; stage > 0; stage = stage - 1)
                expected[stage] = expected[stage - 1];
            expected[0] = {reference_cout, reference_sum};
        end
        $display("VECTORS %0d MISMATCHES %0d", vectors, mismatches);
        $finish;
    end
endmodule
