// Reset test of the column logic: every output known while and after rst_n is asserted.
`timescale 1ns/1ps

module reset_tb;

    localparam real PERIOD = 100.0;
    localparam int  CLOCKS = 4;          // clocks checked after each assertion and release

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       comp, model_comp;
    bit         comp_known = 1'b0;
    logic [5:0] trim, row_addr;
    logic       cal, rstmode, row_sel, row_rst, row_all, sample, done, out_of_range, bias_bypass;
    logic [20:0] outputs;

    assign comp = comp_known ? model_comp : 1'bx;
    assign outputs = {trim, cal, rstmode, row_sel, row_rst, row_all, row_addr, sample, done, out_of_range,
                      bias_bypass};

    column_ctrl dut (.*);
    column_model #(.PERIOD(PERIOD)) column (.clk, .trim, .comp(model_comp));

    always #(PERIOD / 2) clk = ~clk;

    // UNKNOWN COUNT
    int unknowns = 0;

    task automatic check(input string when);
        int count;
        count = 0;
        foreach (outputs[i])
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                count++;
        unknowns += count;
        if (count != 0)
            $display("UNKNOWN at %t: %0d output bits %s (%b)", $realtime, count, when, outputs);
    endtask

    // Checks just after the change, then a nanosecond after every clock edge of both kinds.
    task automatic check_clocks(input string when);
        #1 check(when);
        repeat (CLOCKS) begin
            @(posedge clk);
            #1 check(when);
            @(negedge clk);
            #1 check(when);
        end
    endtask

    task automatic assert_reset(input string when);
        rst_n = 1'b0;
        check_clocks({"in reset ", when});
    endtask

    task automatic release_reset(input string when);
        @(negedge clk);
        #20 rst_n = 1'b1;
        check_clocks({"after release ", when});
    endtask

    // Forcing and releasing a register leaves it unknown until it is next written. The phase
    // register is left out because Icarus can neither force nor cast an unknown into an enum.
    task automatic scramble();
        force dut.step = 'x;
        force dut.row = 'x;
        force dut.sar = 'x;
        force dut.reset_pos = 'x;
        force dut.reset_neg = 'x;
        force dut.mode_pos = 'x;
        force dut.mode_neg = 'x;
        force dut.cal = 'x;
        force dut.done = 'x;
        force dut.out_of_range = 'x;
        force dut.row_sel = 'x;
        force dut.row_all = 'x;
        force dut.row_addr = 'x;
        force dut.sample = 'x;
        force dut.bias_bypass = 'x;
        #1;
        release dut.step;
        release dut.row;
        release dut.sar;
        release dut.reset_pos;
        release dut.reset_neg;
        release dut.mode_pos;
        release dut.mode_neg;
        release dut.cal;
        release dut.done;
        release dut.out_of_range;
        release dut.row_sel;
        release dut.row_all;
        release dut.row_addr;
        release dut.sample;
        release dut.bias_bypass;
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 10);
        column.offset = -7.3;

        // power-up: no reset yet, so every register starts unknown and comp is unknown too
        repeat (2) @(posedge clk);
        #30 assert_reset("from power-up");
        comp_known = 1'b1;
        release_reset("from power-up");

        // during the trim search, 30 ns after a falling edge
        repeat (8) @(posedge clk);
        @(negedge clk);
        #30 assert_reset("during the search");
        release_reset("during the search");

        // in the frame, just after the falling edge that raises RST and RSTMODE
        repeat (17 + 192 + 20) @(posedge clk);
        for (int n = 0; n < 10 && !(dut.phase == dut.FRAME && dut.step == 1); n++)
            @(posedge clk);
        if (!(dut.phase == dut.FRAME && dut.step == 1))
            $fatal(1, "the logic does not reach the second clock of a frame row");
        @(negedge clk);
        #0.5 assert_reset("during a row");
        release_reset("during a row");

        // mid-run with every register made unknown first
        repeat (30) @(posedge clk);
        #10 scramble();
        assert_reset("with every register unknown");
        release_reset("with every register unknown");

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
