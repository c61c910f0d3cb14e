// Behavioural model of the column's trim loop as seen by the logic.
`timescale 1ns/1ps

module column_model #(
    parameter real PERIOD = 100.0
) (
    input  logic       clk,
    input  logic [5:0] trim,
    output logic       comp
);

    // The comparator trips half an LSB above zero, so the right code is the one that leaves the
    // smallest residual, round(-offset) held to -32..+31, and the search must end on it.
    real offset = 0.0;    // residual at code 0, in LSB
    real late   = 0.0;    // latch settling time after the falling edge, in ns

    real    changed = 0.0;
    logic   answer;

    always @(trim)
        changed = $realtime;

    // LATCH
    // CIN needs the trial code from the start of the clock before its integrating half, so a
    // code that changed less than 1.5 clocks before the falling edge gives the wrong answer.
    // While the latch settles, its output shows the opposite of the answer it ends on.
    always @(negedge clk) begin
        answer = offset + $signed(trim) > 0.5;
        if ($realtime - changed < 1.5 * PERIOD - 0.001)
            answer = !answer;
        if (late > 0.0) begin
            comp <= !answer;
            comp <= #(late) answer;
        end else begin
            comp <= answer;
        end
    end

endmodule
