// Measures path delays of the made-up XOR through its specify block.
`timescale 1ns / 1ps
module specify_xor_testbench;
    reg A = 0, B = 0;
    wire Y;
    realtime start;

    sky130_bl_sc_t16__demo_xor_1 xor_cell (.Y(Y), .A(A), .B(B));

    initial begin
        #1 start = $realtime; A = 1;
        @(Y) $display("A_Y_rise_B0 %0.4f", $realtime - start);
        #1 start = $realtime; A = 0;
        @(Y) $display("A_Y_fall_B0 %0.4f", $realtime - start);
        #1 start = $realtime; B = 1;
        @(Y) $display("B_Y_rise_A0 %0.4f", $realtime - start);
        #1 start = $realtime; A = 1;
        @(Y) $display("A_Y_fall_B1 %0.4f", $realtime - start);
        #1 start = $realtime; B = 0;
        @(Y) $display("B_Y_rise_A1 %0.4f", $realtime - start);
        $finish;
    end
endmodule
