// Start-up of the model from enable to 7.0 V, with the regulation bench's inputs.
`timescale 1ns/1ps

module startup_tb;
    reg clk = 1'b0;
    reg en = 1'b0;
    reg test = 1'b0;
    real vref = 1.2;
    real vdd = 1.8;
    real vccd = 1.8;
    real vss = 0.0;
    real target = 7.0;
    real limit = 200.0;      // us after enable
    wire trip;
    real vout, atest;
    real enabled_at;

    alcove_lift dut (.clk(clk), .en(en), .test(test), .vref(vref), .vout(vout), .atest(atest),
                     .trip(trip), .vdd(vdd), .vccd(vccd), .vss(vss));

    // 2 MHz clock from 0.2 us, en at 1 us, as in the regulation bench
    initial begin
        if ($value$plusargs("vdd=%f", vdd)) ;
        if ($value$plusargs("vccd=%f", vccd)) ;
        if ($value$plusargs("target=%f", target)) ;
        if ($value$plusargs("limit=%f", limit)) ;
        #200;
        forever begin
            clk = 1'b1;
            #250;
            clk = 1'b0;
            #250;
        end
    end

    initial begin
        #1002.5;
        en = 1'b1;
        enabled_at = $realtime;
        wait (vout >= target);
        $display("startup_us = %.4f", ($realtime - enabled_at) / 1000.0);
        $finish;
    end

    initial begin
        #(1002.5 + limit * 1000.0);
        $display("model never reached %.3f V, vout %.4f V after %.1f us", target, vout, limit);
        $fatal(1);
    end
endmodule
