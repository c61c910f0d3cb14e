// Bench that does not compile.
`timescale 1ns/1ps

module broken;
    initial undeclared_task;
endmodule
