// Measures path delays of the made-up cells through their specify blocks.
`timescale 1ns / 1ps
module specify_testbench;
    reg A = 0, B = 0, C = 0, D = 0, CLK = 0;
    wire Y, Q;
    realtime start;

    sky130_bl_sc_t16__demo_aoi_1 aoi (.Y(Y), .A(A), .B(B), .C(C));
    sky130_bl_sc_t16__demo_dff_1 dff (.Q(Q), .D(D), .CLK(CLK));

    initial begin
        #1 start = $realtime; A = 1;
        @(Y) $display("A_Y_fall_B0_C0 %0.3f", $realtime - start);
        #1 C = 1;
        #1 start = $realtime; A = 0;
        @(Y) $display("A_Y_rise_B0_C1 %0.3f", $realtime - start);
        #1 B = 1; C = 0;
        #1 start = $realtime; A = 1;
        @(Y) $display("A_Y_fall_B1_C0 %0.3f", $realtime - start);
        #1 A = 0; B = 1; C = 1;
        #1 start = $realtime; C = 0;
        @(Y) $display("C_Y_rise %0.3f", $realtime - start);
        #1 D = 1;
        #1 start = $realtime; CLK = 1;
        @(Q) $display("CLK_Q_rise %0.3f", $realtime - start);
        #1 CLK = 0; D = 0;
        #1 start = $realtime; CLK = 1;
        @(Q) $display("CLK_Q_fall %0.3f", $realtime - start);
        $finish;
    end
endmodule
