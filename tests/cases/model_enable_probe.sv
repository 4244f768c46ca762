// output 4 and 10 us after en returns at 130 us
module probe;
    initial begin
        #134000;
        $display("enable_early = %.6f", wacrail_tb.vout);
        #6000;
        $display("enable_late = %.6f", wacrail_tb.vout);
    end
endmodule
