// pass device current at known parameters
module probe;
    defparam wacrail_tb.dut.IS = 2.0e-3;
    defparam wacrail_tb.dut.VT = 0.45;
    defparam wacrail_tb.dut.N = 1.5;
    defparam wacrail_tb.dut.LAMBDA = 0.3;
    defparam wacrail_tb.dut.THETA = 0.8;
    defparam wacrail_tb.dut.SIGMA = 0.12;
    defparam wacrail_tb.dut.M = 1.2;
    defparam wacrail_tb.dut.TEMP = 125.0;
    initial begin
        #1;
        $display("id_weak = %.9e", wacrail_tb.dut.pass_current(0.30, 0.60));
        $display("id_strong = %.9e", wacrail_tb.dut.pass_current(0.90, 0.30));
        $display("id_triode = %.9e", wacrail_tb.dut.pass_current(0.90, 0.05));
        $finish;
    end
endmodule
