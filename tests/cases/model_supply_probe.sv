// the input held at 1.25 V, between the detector's trips, then at 1.2 V, under both
module probe;
    initial begin
        #155000;
        force wacrail_tb.vin = 1.25;
        #2000;
        $display("ok_between = %0d", wacrail_tb.dut.ok);
        force wacrail_tb.vin = 1.2;
        #2000;
        $display("ok_under = %0d", wacrail_tb.dut.ok);
        force wacrail_tb.vin = 1.25;
        #2000;
        $display("ok_back = %0d", wacrail_tb.dut.ok);
        release wacrail_tb.vin;
    end
endmodule
