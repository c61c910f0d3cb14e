// Self-checking testbench of the column logic with the row decoder and the column model.
`timescale 1ns/1ps

module logic_tb;

    localparam real PERIOD   = 100.0;
    localparam int  ROWS     = 64;
    localparam real ROW_TIME = 5 * PERIOD;
    localparam real SLACK    = 5.0;      // the non-overlap allowance, also the tolerance of every row edge
    localparam int  DEADLINE = 20;       // clocks from reset release to the final code
    localparam int  PLAN_DONE = 16;
    localparam int  HOLD     = 30;       // clocks over which a sweep case checks that the code holds

    logic         clk = 1'b0;
    logic         rst_n = 1'b0;
    logic         comp;
    logic [5:0]   trim;
    logic         cal, rstmode, row_sel, row_rst, row_all, sample, done, out_of_range, bias_bypass;
    logic [5:0]   row_addr;
    logic [127:0] rows;
    logic [63:0]  sel, rst;

    assign {sel, rst} = rows;

    column_ctrl #(.ROWS(ROWS)) dut (.*);
    row_decoder decoder (.lines({row_sel, row_rst, row_all, row_addr}), .rows);
    column_model #(.PERIOD(PERIOD)) column (.clk, .trim, .comp);

    always #(PERIOD / 2) clk = ~clk;

    // FAILURE COUNT
    int failures = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %t: %s", $realtime, what);
    endtask

    // The start-up timing is held to the plan as well, but the row only needs the code by clock
    // 20, so a departure from the plan is printed and counted apart.
    int departures = 0;

    task automatic depart(input string what);
        departures++;
        $display("PLAN at %t: %s", $realtime, what);
    endtask

    function automatic int code(input logic [5:0] value);
        return $signed(value);
    endfunction

    function automatic int right_code(input real offset);
        int found;
        found = $rtoi($floor(0.5 - offset));
        return found < -32 ? -32 : found > 31 ? 31 : found;
    endfunction

    function automatic bit at_end(input int found);
        return found == -32 || found == 31;
    endfunction

    // Reference search with every decision inverted, which is what the register takes when
    // each answer arrives after its edge.
    function automatic int inverted_search(input real offset);
        logic [5:0] register;
        int trial;
        register = 6'b100000;
        for (int b = 5; b >= 0; b--) begin
            register[b] = 1'b1;
            trial = code({~register[5], register[4:0]});
            if (!(offset + trial > 0.5))
                register[b] = 1'b0;
        end
        return code({~register[5], register[4:0]});
    endfunction

    // CLOCK COUNT
    // Clock n starts at the n-th rising edge after reset release.
    int  clock = 0;
    real last_edge = 0.0;

    always @(posedge clk) begin
        last_edge = $realtime;
        clock = rst_n ? clock + 1 : 0;
    end

    task automatic to_clock(input int n, input real after);
        while (clock < n)
            @(clock);
        #(after);
    endtask

    task automatic reset_and_release();
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        @(negedge clk);
        #20 rst_n = 1'b1;
    endtask

    // EVENT TIMES
    real sel_fall [ROWS];
    real rst_rise [ROWS];
    real rst_fall [ROWS];
    bit  reset_given [ROWS];
    real mode_rise, mode_fall, sample_rise;
    int  rst_rises, mode_rises, sample_rises, overlaps;
    bit  watching_pass = 1'b0;     // set from release until the first frame
    int  done_clock = -1;

    for (genvar i = 0; i < ROWS; i++) begin : watch
        always @(negedge sel[i]) sel_fall[i] = $realtime;
        always @(posedge rst[i]) begin
            rst_rise[i] = $realtime;
            rst_rises++;
        end
        // A forced reset of the pass must come with the row selected and RSTMODE high
        // from its start, and last at least a clock.
        always @(negedge rst[i])
            if (rst_n === 1'b1) begin
                rst_fall[i] = $realtime;
                if (watching_pass && done === 1'b1 && sel[i] === 1'b1 && rstmode === 1'b1
                        && mode_rise <= rst_rise[i] + SLACK && $realtime - rst_rise[i] >= PERIOD - SLACK)
                    reset_given[i] = 1'b1;
            end
    end

    always @(posedge rstmode) begin
        mode_rise = $realtime;
        mode_rises++;
    end
    always @(negedge rstmode) mode_fall = $realtime;
    always @(posedge sample) begin
        sample_rise = $realtime;
        sample_rises++;
    end
    always @(sel) if ($countones(sel) > 1) overlaps++;
    always @(posedge done) done_clock = clock;

    // HELD CODE AND RANGE FLAG
    // Sampled a nanosecond after each edge, because the final code, done and out_of_range change
    // on the same edge.
    logic [5:0] held;
    bit         holding = 1'b0;

    always @(posedge clk) begin
        #1;
        if (holding && rst_n === 1'b1 && done === 1'b1 && trim !== held)
            fail($sformatf("trim moves from %0d to %0d after done", code(held), code(trim)));
        if (rst_n === 1'b1 && out_of_range !== (done === 1'b1 && at_end(code(trim))))
            fail($sformatf("out_of_range is %b with done %b and trim %0d", out_of_range, done, code(trim)));
        held = trim;
        holding = rst_n === 1'b1 && done === 1'b1;
    end

    always @(negedge done)
        if (rst_n === 1'b1)
            fail("done falls without a reset");

    // TRIM SEARCH
    task automatic search(input real offset, input real late, input int expected, input bit flagged,
            input string label);
        column.offset = offset;
        column.late = late;
        reset_and_release();
        to_clock(DEADLINE, 1.0);
        if (done !== 1'b1 || code(trim) != expected || out_of_range !== flagged) begin
            fail($sformatf("%s, offset %.3f LSB: clock %0d has done %b, trim %0d and out_of_range %b, expected %0d and %b",
                label, offset, DEADLINE, done, code(trim), out_of_range, expected, flagged));
        end else begin
            repeat (HOLD) begin
                @(posedge clk);
                #1;
                if (done !== 1'b1 || code(trim) != expected || out_of_range !== flagged) begin
                    fail($sformatf("%s, offset %.3f LSB: result not held, trim %0d and out_of_range %b at clock %0d",
                        label, offset, code(trim), out_of_range, clock));
                    break;
                end
            end
        end
        column.late = 0.0;
    endtask

    // Offsets at each code's centre and on both sides of the threshold above it, near and far.
    // The ends of the range get offsets past them too.
    task automatic sweep();
        real offsets [$];
        real ends [10] = '{32.499, 32.501, 33.0, 40.0, 100.0, -31.499, -31.501, -32.0, -40.0, -100.0};
        real sides [5] = '{0.0, -0.45, -0.499, -0.501, -0.55};
        for (int c = -32; c <= 31; c++)
            foreach (sides[k])
                offsets.push_back(-c + sides[k]);
        foreach (ends[k])
            offsets.push_back(ends[k]);
        foreach (offsets[k])
            search(offsets[k], 0.0, right_code(offsets[k]), at_end(right_code(offsets[k])), "sweep");
    endtask

    // RANGE ENDS
    // Offsets past each end, on the end code, one code inside it, and mid-range. The search never
    // tries a code past an end, so an offset that needs exactly the end code raises the flag too.
    task automatic range_ends();
        real offsets [12] = '{100.0, 33.0, 32.501, 32.0, 31.499, 4.0, -7.3, -30.499, -31.0, -31.501, -32.5, -100.0};
        int  codes [12]   = '{-32, -32, -32, -32, -31, -4, 7, 30, 31, 31, 31, 31};
        bit  flags [12]   = '{1'b1, 1'b1, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1, 1'b1, 1'b1, 1'b1};
        foreach (offsets[k])
            search(offsets[k], 0.0, codes[k], flags[k], "range end");
    endtask

    // LATE ANSWERS
    // An answer settling just before the decision edge must be taken, and one settling just
    // after it must not, so the register then takes the opposite of every answer.
    task automatic late_answers();
        real offsets [4] = '{-5.3, 12.45, 0.2, -20.55};
        int  taken, missed;
        foreach (offsets[k]) begin
            taken = right_code(offsets[k]);
            missed = inverted_search(offsets[k]);
            search(offsets[k], PERIOD / 2 - 1.0, taken, at_end(taken), "answer 1 ns before the edge");
            search(offsets[k], PERIOD / 2 - 0.1, taken, at_end(taken), "answer 0.1 ns before the edge");
            if (missed == taken)
                fail($sformatf("late answer case at offset %.3f LSB cannot tell a taken answer", offsets[k]));
            search(offsets[k], PERIOD / 2 + 0.1, missed, at_end(missed), "answer 0.1 ns after the edge");
            search(offsets[k], PERIOD / 2 + 1.0, missed, at_end(missed), "answer 1 ns after the edge");
        end
    endtask

    // START-UP
    task automatic start_up(input real offset);
        int  expected;
        real first_edge;
        bit  reset_bad, settle_bad, select_bad;

        expected = right_code(offset);
        column.offset = offset;
        column.late = 0.0;
        foreach (reset_given[i])
            reset_given[i] = 1'b0;
        reset_and_release();
        watching_pass = 1'b1;

        to_clock(1, 0.0);
        first_edge = last_edge;
        reset_bad = 1'b0;
        for (int n = 1; n <= 2; n++) begin
            to_clock(n, 10.0);
            repeat (2) begin
                if (sel !== 64'b1 || rst !== '1 || trim !== 6'd0)
                    reset_bad = 1'b1;
                #50;
            end
        end
        if (reset_bad)
            fail("clocks 1 and 2 must select row 0 alone, reset every row and hold trim at code 0");

        to_clock(3, 10.0);
        settle_bad = 1'b0;
        repeat (2) begin
            if (rst !== '0 || rstmode !== 1'b0 || sel !== 64'b1 || trim !== 6'd0)
                settle_bad = 1'b1;
            #50;
        end

        select_bad = 1'b0;
        while (done !== 1'b1 && clock < DEADLINE) begin
            @(posedge clk);
            #10;
            if (sel !== 64'b1)
                select_bad = 1'b1;
        end
        if (settle_bad)
            depart($sformatf("clock 3 must settle in read, but RST of row 0 falls %.1f ns and RSTMODE %.1f ns after clock 1",
                rst_fall[0] - first_edge, mode_fall - first_edge));
        if (select_bad)
            fail("calibration must keep row 0 selected alone");
        if (done_clock != PLAN_DONE)
            depart($sformatf("done rises at clock %0d, the plan has clock %0d", done_clock, PLAN_DONE));

        to_clock(DEADLINE, 1.0);
        if (done !== 1'b1 || code(trim) != expected)
            fail($sformatf("start-up, offset %.3f LSB: clock %0d has done %b and trim %0d, expected %0d",
                offset, DEADLINE, done, code(trim), expected));
    endtask

    // RESET PASS AND FRAME
    task automatic wait_select(input int row, input real limit, output bit seen);
        fork
            wait (sel[row] === 1'b1);
            #(limit);
        join_any
        disable fork;
        seen = sel[row] === 1'b1;
    endtask

    task automatic check_row(input int row, input real start, input real next_start, input real next_select);
        string name;
        name = $sformatf("frame row %0d", row);
        if (next_start - start < ROW_TIME - 0.001 || next_start - start > ROW_TIME + 0.001)
            fail($sformatf("%s lasts %.1f ns, not 5 clocks", name, next_start - start));
        if (sel_fall[row] - start < ROW_TIME - SLACK || sel_fall[row] - start > ROW_TIME + SLACK)
            fail($sformatf("%s: SEL falls %.1f ns after its clock edge, the plan has 500", name, sel_fall[row] - start));
        if (next_select < sel_fall[row] || next_select - sel_fall[row] > SLACK)
            fail($sformatf("%s: non-overlap to the next row is %.1f ns", name, next_select - sel_fall[row]));
        if (overlaps != 0)
            fail($sformatf("%s: two SEL lines are high together", name));
        if (sample_rises != 1 || sample_rise - start < 100.0 - SLACK || sample_rise - start > 100.0 + SLACK)
            fail($sformatf("%s: %0d sample pulses, the last rising %.1f ns after the clock edge, the plan has one at 100",
                name, sample_rises, sample_rise - start));
        if (rst_rises != 1 || rst_rise[row] < start || rst_fall[row] < start)
            fail($sformatf("%s: %0d RST pulses in the row, the plan has one on this row", name, rst_rises));
        else if (rst_rise[row] - start < 150.0 - SLACK || rst_rise[row] - start > 150.0 + SLACK
                || rst_fall[row] - start < 350.0 - SLACK || rst_fall[row] - start > 350.0 + SLACK)
            fail($sformatf("%s: RST from %.1f to %.1f ns after the clock edge, the plan has 150 to 350",
                name, rst_rise[row] - start, rst_fall[row] - start));
        if (mode_rises != 1 || mode_rise - start < 150.0 - SLACK || mode_rise - start > 150.0 + SLACK
                || mode_fall - start < 400.0 - SLACK || mode_fall - start > 400.0 + SLACK)
            fail($sformatf("%s: %0d RSTMODE pulses, the last from %.1f to %.1f ns after the clock edge, the plan has one from 150 to 400",
                name, mode_rises, mode_rise - start, mode_fall - start));
    endtask

    // Row times are taken from the clock edge that starts the row, because SEL itself comes
    // through the decoder's delay. Every edge gets the 5 ns non-overlap allowance.
    task automatic pass_and_frame();
        bit  seen;
        int  missing, first_missing, row;
        real frame_start, start, select;

        wait (done === 1'b1);
        wait_select(ROWS - 1, 2 * ROWS * ROW_TIME, seen);
        if (seen)
            wait_select(0, 2 * ROW_TIME, seen);
        watching_pass = 1'b0;
        if (!seen) begin
            fail("the reset pass does not reach row 63 and then row 0");
            return;
        end

        missing = 0;
        first_missing = -1;
        foreach (reset_given[i])
            if (!reset_given[i]) begin
                missing++;
                if (first_missing < 0)
                    first_missing = i;
            end
        if (missing != 0)
            fail($sformatf("%0d rows, first row %0d, get no forced reset before the first frame", missing, first_missing));
        if (overlaps != 0)
            fail("two SEL lines are high together before the first frame");

        frame_start = last_edge;
        start = last_edge;
        select = $realtime;
        row = 0;
        for (int n = 1; n <= ROWS; n++) begin
            if (select - start > SLACK)
                fail($sformatf("frame row %0d: SEL rises %.1f ns after its clock edge", row, select - start));
            {rst_rises, mode_rises, sample_rises, overlaps} = '0;
            wait_select(n % ROWS, 2 * ROW_TIME, seen);
            if (!seen) begin
                fail($sformatf("frame row %0d is not followed by row %0d", row, n % ROWS));
                return;
            end
            check_row(row, start, last_edge, $realtime);
            start = last_edge;
            select = $realtime;
            row = n % ROWS;
        end
        if (start - frame_start < ROWS * ROW_TIME - 0.001 || start - frame_start > ROWS * ROW_TIME + 0.001)
            fail($sformatf("the frame lasts %.1f ns, not 32 us", start - frame_start));
    endtask

    // WATCHDOG
    // Every wait above is bounded, so this only trips on a bench fault.
    initial begin
        #20ms;
        fail("the bench did not finish by 20 ms");
        $display("plan_departures = %0d", departures);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        $timeformat(-9, 1, " ns", 10);
        start_up(-7.3);
        pass_and_frame();
        sweep();
        range_ends();
        late_answers();
        $display("plan_departures = %0d", departures);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
