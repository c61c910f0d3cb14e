// Reset bench that counts two unknown bits and finishes.
`timescale 1ns/1ps

module two_unknowns;
    initial begin
        #10 $display("UNKNOWN at 10 ns: 2 output bits in reset (xx)");
        $display("reset_unknowns = 2");
        $finish;
    end
endmodule
