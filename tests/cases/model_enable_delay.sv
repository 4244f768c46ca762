// bias and latch 5 us slow to start after en
module slow;
    defparam wacrail_tb.dut.T_ENABLE = 5e-6;
endmodule
