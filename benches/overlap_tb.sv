// Pump current of the model into a held output, averaged over whole clock periods after settling.
`timescale 1ns/1ps

module overlap_tb;
    reg clk = 1'b0;
    reg en = 1'b0;
    reg test = 1'b0;
    real vref = 1.2;
    real vdd = 1.8;
    real vccd = 1.8;
    real vss = 0.0;
    integer settle = 400;     // clock periods before the average
    integer periods = 200;    // clock periods averaged, an even count
    wire trip;
    real vout, atest;
    real start_c, middle_c, end_c;
    real first_ua, second_ua;

    alcove_lift dut (.clk(clk), .en(en), .test(test), .vref(vref), .vout(vout), .atest(atest),
                     .trip(trip), .vdd(vdd), .vccd(vccd), .vss(vss));

    // 2 MHz clock from 0.2 us, en at 1 us, as in the model's start-up bench
    initial begin
        if ($value$plusargs("vdd=%f", vdd)) ;
        if ($value$plusargs("vccd=%f", vccd)) ;
        if ($value$plusargs("settle=%d", settle)) ;
        if ($value$plusargs("periods=%d", periods)) ;
        #200;
        forever begin
            clk = 1'b1;
            #250;
            clk = 1'b0;
            #250;
        end
    end

    // AVERAGE
    // The charge is read at the same point of every period, so each half holds whole periods.
    // The two halves must agree, or the model has not settled and no figure is printed.
    initial begin
        #1002.5;
        en = 1'b1;
        if (periods < 2 || periods % 2 != 0 || settle < 1) begin
            $display("overlap_tb: settle %0d and periods %0d, periods must be even", settle, periods);
            $fatal(1);
        end
        repeat (settle) @(posedge clk);
        start_c = dut.delivered_c;
        repeat (periods / 2) @(posedge clk);
        middle_c = dut.delivered_c;
        repeat (periods / 2) @(posedge clk);
        end_c = dut.delivered_c;

        first_ua = (middle_c - start_c) / (periods / 2 * 500e-9) * 1e6;
        second_ua = (end_c - middle_c) / (periods / 2 * 500e-9) * 1e6;
        if (first_ua - second_ua > 1e-4 * second_ua || second_ua - first_ua > 1e-4 * second_ua) begin
            $display("overlap_tb: not settled, %.6f uA then %.6f uA", first_ua, second_ua);
            $fatal(1);
        end
        $display("iout_ua = %.6f", (end_c - start_c) / (periods * 500e-9) * 1e6);
        $finish;
    end
endmodule
