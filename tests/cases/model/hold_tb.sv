// Held output for the model tests: current delivered beyond the divider, after the nodes settle.
`timescale 1ns/1ps

module hold_tb;
    reg clk = 1'b0;
    reg en = 1'b0;
    real vref = 1.2, vdd = 1.8, vccd = 1.8, vss = 0.0;
    real vout, atest, start_c;
    wire trip;

    alcove_lift dut (.clk(clk), .en(en), .test(1'b0), .vref(vref), .vout(vout), .atest(atest),
                     .trip(trip), .vdd(vdd), .vccd(vccd), .vss(vss));

    initial forever #250 clk = !clk;

    initial begin
        #100 en = 1'b1;
        #300000 start_c = dut.delivered_c;
        #100000 $display("delivered_ua = %.5f", (dut.delivered_c - start_c) / 100e-6 * 1e6);
        $finish;
    end
endmodule
