// Every input vector of an adder network against the behavioural reference.
`timescale 1ns / 1ps
module testbench;
`ifdef CARRY
    localparam INPUTS = 2 * `WIDTH + 1;
`else
    localparam INPUTS = 2 * `WIDTH;
`endif

    reg  [`WIDTH-1:0] a, b;
    reg               cin;
    wire [`WIDTH-1:0] sum_port, network_sum, reference_sum;
    wire              cout_port, network_cout, reference_cout;
    supply1 VDD;
    supply0 VSS;

    `DUT dut (
        .a(a),
        .b(b),
`ifdef CARRY
        .cin_n(~cin),
`endif
`ifdef SUM_INVERTED
        .sum_n(sum_port),
`else
        .sum(sum_port),
`endif
`ifdef COUT_INVERTED
        .cout_n(cout_port)
`else
        .cout(cout_port)
`endif
`ifdef USE_POWER_PINS
        , .VDD(VDD), .VSS(VSS)
`endif
    );

`ifdef SUM_INVERTED
    assign network_sum = ~sum_port;
`else
    assign network_sum = sum_port;
`endif
`ifdef COUT_INVERTED
    assign network_cout = ~cout_port;
`else
    assign network_cout = cout_port;
`endif

    adder_reference #(.WIDTH(`WIDTH)) reference (
        .a(a), .b(b), .cin(cin), .sum(reference_sum), .cout(reference_cout));

    reg [INPUTS:0] vector;
    integer vectors, mismatches;

    initial begin
        vectors = 0;
        mismatches = 0;
        cin = 1'b0;
        for (vector = 0; vector < (1 << INPUTS); vector = vector + 1) begin
`ifdef CARRY
            {cin, b, a} = vector[INPUTS-1:0];
`else
            {b, a} = vector[INPUTS-1:0];
`endif
            #1;
            vectors = vectors + 1;
            // X or Z on an output counts as a mismatch
            if ({network_cout, network_sum} !== {reference_cout, reference_sum}) begin
                mismatches = mismatches + 1;
                if (mismatches <= 4)
                    $display("MISMATCH a=%h b=%h cin=%b network=%b,%h reference=%b,%h",
                             a, b, cin, network_cout, network_sum, reference_cout, reference_sum);
            end
        end
        $display("VECTORS %0d MISMATCHES %0d", vectors, mismatches);
        $finish;
    end
endmodule
