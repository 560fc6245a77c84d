// Registered prefix block on a running clock, random vectors from a fixed seed or every vector in turn.
`timescale 1ns / 1ps
module testbench;
    localparam LATENCY = 2;  // input and output registers

    reg               clk;
    reg  [`WIDTH-1:0] g, p;
    wire [`WIDTH-1:0] block_g, reference_g;
    supply1 VDD;
    supply0 VSS;

    `DUT dut (
        .clk(clk),
        .g(g),
        .p(p),
        .group_g(block_g)
`ifdef USE_POWER_PINS
`ifndef NO_BLOCK_POWER
        , .VDD(VDD), .VSS(VSS)
`endif
`endif
    );

    // The carry-in is tied to 0 inside the block
    prefix_reference #(.WIDTH(`WIDTH)) reference (.g(g), .p(p), .cin(1'b0), .group_g(reference_g));

    reg [`WIDTH-1:0] expected [0:LATENCY-1];
    integer seed, cycle, stage, vectors, mismatches;

    initial clk = 1'b0;
    always #5 clk = ~clk;

    initial begin
        seed = `SEED;
        vectors = 0;
        mismatches = 0;
        for (cycle = 0; cycle < `SAMPLES + LATENCY; cycle = cycle + 1) begin
            @(negedge clk);
            if (cycle >= LATENCY) begin
                vectors = vectors + 1;
                if (block_g !== expected[LATENCY-1]) begin
                    mismatches = mismatches + 1;
                    if (mismatches <= 4)
                        $display("MISMATCH cycle %0d block=%h reference=%h",
                                 cycle, block_g, expected[LATENCY-1]);
                end
            end
`ifdef EXHAUSTIVE
            {p, g} = cycle;
`else
            g = $random(seed);
            p = $random(seed);
`endif
            #1;
            for (stage = LATENCY - 1; stage > 0; stage = stage - 1)
                expected[stage] = expected[stage - 1];
            expected[0] = reference_g;
        end
        $display("VECTORS %0d MISMATCHES %0d", vectors, mismatches);
        $finish;
    end
endmodule
