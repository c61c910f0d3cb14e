// Bench that counts one failure and finishes.
`timescale 1ns/1ps

module one_failure;
    initial begin
        #10 $display("FAIL at 10 ns: example");
        $display("failures = 1");
        $finish;
    end
endmodule
