// Every input vector of a prefix network against the reference model.
`timescale 1ns / 1ps
module testbench;
`ifdef CARRY
    localparam INPUTS = 2 * `WIDTH + 1;
`else
    localparam INPUTS = 2 * `WIDTH;
`endif

    reg  [`WIDTH-1:0] g, p;
    reg               cin;
    wire [`WIDTH-1:0] network_out, network_g, reference_g;
    supply1 VDD;
    supply0 VSS;

    `DUT dut (
        .g(g),
        .p(p),
`ifdef CARRY
        .cin(cin),
`endif
        .group(network_out)
`ifdef USE_POWER_PINS
        , .VDD(VDD), .VSS(VSS)
`endif
    );

    assign network_g = network_out ^ `INVERTED;

    prefix_reference #(.WIDTH(`WIDTH)) reference (.g(g), .p(p), .cin(cin), .group_g(reference_g));

    reg [INPUTS:0] vector;
    integer vectors, mismatches;

    initial begin
        vectors = 0;
        mismatches = 0;
        cin = 1'b0;
        for (vector = 0; vector < (1 << INPUTS); vector = vector + 1) begin
`ifdef CARRY
            {cin, p, g} = vector[INPUTS-1:0];
`else
            {p, g} = vector[INPUTS-1:0];
`endif
            #1;
            vectors = vectors + 1;
            // X or Z on an output counts as a mismatch
            if (network_g !== reference_g) begin
                mismatches = mismatches + 1;
                if (mismatches <= 4)
                    $display("MISMATCH g=%h p=%h cin=%b network=%h reference=%h",
                             g, p, cin, network_g, reference_g);
            end
        end
        $display("VECTORS %0d MISMATCHES %0d", vectors, mismatches);
        $finish;
    end
endmodule
