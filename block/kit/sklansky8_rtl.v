// Registered 8-bit adder in behavioural form, for synthesis onto sky130_fd_sc_hd.
module sklansky8_rtl (
    input  wire       clk,
    input  wire [7:0] a,
    input  wire [7:0] b,
    input  wire       cin,
    output reg  [7:0] sum,
    output reg        cout
);
    reg [7:0] a_q;
    reg [7:0] b_q;
    reg       cin_q;

    always @(posedge clk) begin
        a_q          <= a;
        b_q          <= b;
        cin_q        <= cin;
        {cout, sum}  <= a_q + b_q + cin_q;
    end
endmodule
