`timescale 1ns / 1ps

module trim_reset_tb;

    localparam int PERIOD = 1000;
    localparam int WAIT_CYCLES = 2048;

    logic clk = 1'b0;
    logic rst_n;
    logic start = 1'bx;
    logic above = 1'bx;
    logic [3:0] trim;
    logic done;

    int unknown = 0;
    int wrong = 0;
    int samples = 0;

    // the routed netlist keeps the default WAIT_CYCLES and has no parameter
`ifdef GATE_LEVEL
    trim_search dut (
`else
    trim_search #(.WAIT_CYCLES(WAIT_CYCLES)) dut (
`endif
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .above(above),
        .trim(trim),
        .done(done)
    );

    always #(PERIOD / 2) clk = ~clk;

    // one sample of the reset state: x or z bits, then known bits that differ
    task automatic check(input string where);
        logic [4:0] outputs;
        outputs = {trim, done};
        samples++;
        for (int bit_index = 0; bit_index < 5; bit_index++) begin
            if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz)
                unknown++;
            else if (outputs[bit_index] !== 1'b0)
                wrong++;
        end
        if (outputs !== 5'b0)
            $display("reset state at %s: trim %b, done %b", where, trim, done);
    endtask

    task automatic check_cycles(input string where, input int cycles);
        repeat (cycles) begin
            @(posedge clk);
            #(PERIOD / 4);
            check(where);
        end
    endtask

    // reset with unknown inputs, released between clock edges; the first
    // sample leaves the routed netlist's reset path a twentieth of a period
    task automatic reset_unknown(input string where);
        rst_n = 1'b0;
        start = 1'bx;
        above = 1'bx;
        #(PERIOD / 20);
        check({where, ", reset low"});
        check_cycles({where, ", reset low"}, 3);
        #(PERIOD / 3);
        rst_n = 1'b1;
        check_cycles({where, ", inputs unknown"}, 8);
    endtask

    // the cell models carry an unknown start into the state registers, where
    // only a reset clears it, so the routed netlist gets a reset with known
    // inputs after each phase of unknown inputs; the phases themselves are
    // counted as on the RTL
    task automatic settle_unknown_state();
`ifdef GATE_LEVEL
        start = 1'b0;
        above = 1'b0;
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #(PERIOD / 3);
        rst_n = 1'b1;
        repeat (3) @(posedge clk);
`endif
    endtask

    initial begin
        // power-up reset with unknown inputs, released between clock edges; the
        // reset is driven from unknown to low after time zero so that the
        // asynchronous reset sees its falling edge
        #(PERIOD / 20);
        rst_n = 1'b0;
        #(PERIOD / 20);
        check("power-up, reset low");
        check_cycles("power-up, reset low", 3);
        #(PERIOD / 3);
        rst_n = 1'b1;
        check_cycles("power-up, inputs unknown", 8);
        start = 1'b0;
        above = 1'bx;
        check_cycles("power-up, above unknown", 4);
        settle_unknown_state();

        // a search that moves trim away from the mid code
        above = 1'b0;
        start = 1'b1;
        repeat (4) @(posedge clk);
        start = 1'b0;
        repeat (WAIT_CYCLES + WAIT_CYCLES / 2) @(posedge clk);
        #(PERIOD / 4);
        if (trim === 4'b0000 || done !== 1'b0)
            $display("error: the search did not leave the mid code before the second reset (trim %b, done %b)", trim, done);

        // reset in the middle of the second bit, inputs unknown from then on
        #(PERIOD / 7);
        reset_unknown("mid-search");
        settle_unknown_state();
        start = 1'b0;
        above = 1'b1;
        check_cycles("mid-search, inputs known", 2 * WAIT_CYCLES);

        // a whole search down to the end code with start held high, which
        // must not start a second search, then reset with done high
        start = 1'b1;
        repeat (4 * WAIT_CYCLES + 8) @(posedge clk);
        #(PERIOD / 4);
        if (trim !== 4'b1000 || done !== 1'b1)
            $display("error: the search did not end on code 1000 with done high (trim %b, done %b)", trim, done);
        repeat (WAIT_CYCLES / 2) @(posedge clk);
        #(PERIOD / 4);
        if (trim !== 4'b1000 || done !== 1'b1)
            $display("error: a held start began another search (trim %b, done %b)", trim, done);
        start = 1'b0;
        #(PERIOD / 5);
        reset_unknown("after done");

        // release 10 ps after a rising edge, inside the synchroniser's window
        rst_n = 1'b0;
        start = 1'b0;
        above = 1'b0;
        check_cycles("near an edge, reset low", 2);
        @(posedge clk);
        #0.01;
        rst_n = 1'b1;
        check_cycles("near an edge, released", 4);

        $display("samples checked: %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        $display("wrong_reset_outputs = %0d", wrong);
        $display("end of reset test");
        $finish;
    end

endmodule
