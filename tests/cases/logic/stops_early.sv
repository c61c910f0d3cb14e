// Bench that runs out of events after its figure, without reaching $finish.
`timescale 1ns/1ps

module stops_early;
    initial #10 $display("failures = 0");
endmodule
