// Enable, regulation, test mode and disable of the model, for the model tests.
`timescale 1ns/1ps

module cycle_tb;
    reg clk = 1'b0;
    reg en = 1'b0;
    reg test = 1'b0;
    real vref = 1.2, vdd = 1.8, vccd = 1.8, vss = 0.0;
    real vout, atest;
    real highest = 0.0, lowest = 100.0, atest_error, node_max;
    wire trip;
    integer trips = 0;
    integer k;

    alcove_lift dut (.clk(clk), .en(en), .test(test), .vref(vref), .vout(vout), .atest(atest),
                     .trip(trip), .vdd(vdd), .vccd(vccd), .vss(vss));

    initial forever #250 clk = !clk;
    always @(posedge trip) trips = trips + 1;

    initial begin
        #1000 en = 1'b1;
        wait (trip === 1'b1);
        repeat (300) begin
            #100;
            if (vout > highest) highest = vout;
            if (vout < lowest) lowest = vout;
        end
        test = 1'b1;
        #10 atest_error = atest - dut.divider_ratio * vout;
        $display("regulated %.4f %.4f trips %0d atest_error %.6f", lowest, highest, trips, atest_error);
        en = 1'b0;
        #1000;
        node_max = vout;
        for (k = 1; k <= 5; k = k + 1) if (dut.node[k] > node_max) node_max = dut.node[k];
        $display("disabled %.4f trip %b", node_max, trip);
        $finish;
    end
endmodule
