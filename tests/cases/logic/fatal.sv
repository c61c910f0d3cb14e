// Bench that stops on $fatal.
`timescale 1ns/1ps

module fatal;
    initial #10 $fatal(1, "stopped");
endmodule
