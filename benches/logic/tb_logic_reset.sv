// Counter reset from unknown flops

`timescale 1ps/1ps

module tb_logic_reset;

    localparam longint PERIOD      = 10000;
    localparam longint FIRST_CLOCK = 5000;
    localparam longint CMP_HALF    = 50000;
    localparam longint OFF_GRID    = 3300;
    localparam int     SYNC_CLOCKS = 3;
    localparam int     UNKNOWN_CLOCKS = 20;
    localparam int     LOW_CLOCKS  = 50;
    localparam int     COUNT_CLOCKS = 1400;
    localparam int     HELD_CLOCKS = 200;
    localparam int     BITS        = 11;

    logic       clk = 1'b0;
    logic       tm = 1'b0;
    logic       cmp = 1'bx;
    logic       cmp_running = 1'b0;
    logic [9:0] count;
    logic       done;

    string      start, phase;
    int         cycle = 0;
    bit         unknown_bit[BITS];
    int         phase_unknown;

    haygm_counter dut (.clk(clk), .tm(tm), .cmp(cmp), .count(count), .done(done));

    always #(PERIOD / 2) clk = ~clk;

    always @(posedge clk)
        cycle <= cycle + 1;

    // toggle cmp at 10 MHz, off the clock grid
    initial begin
        #(OFF_GRID);
        forever begin
            #(CMP_HALF);
            if (cmp_running)
                cmp = (cmp === 1'b1) ? 1'b0 : 1'b1;
        end
    end

    // mark each output bit found X or Z, after the synchroniser has passed tm's first sample
    always @(negedge clk) begin
        if (cycle >= SYNC_CLOCKS) begin
            logic [BITS-1:0] outputs;
            outputs = {done, count};
            for (int bit_index = 0; bit_index < BITS; bit_index++)
                if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                    if (!unknown_bit[bit_index])
                        $display("logic_reset: %s bit %0d is %b in phase %s at %0d ps",
                                 bit_index == 10 ? "done" : "count", bit_index == 10 ? 0 : bit_index,
                                 outputs[bit_index], phase, $time);
                    unknown_bit[bit_index] = 1'b1;
                    phase_unknown++;
                end
        end
    end

    task automatic run_phase(input string name, input int clocks);
        phase = name;
        phase_unknown = 0;
        repeat (clocks) @(posedge clk);
        if (phase_unknown == 0)
            $display("logic_reset: phase %s ok", name);
        else
            $display("logic_reset: phase %s FAIL (%0d unknown bit samples)", name, phase_unknown);
    endtask

    initial begin
        int unknown_outputs;

        if (!$value$plusargs("start=%s", start))
            $fatal(1, "logic_reset: +start=unknown or +start=toggling is required");
        if (start != "unknown" && start != "toggling")
            $fatal(1, "logic_reset: +start must be unknown or toggling, got %s", start);

        // confirm that the flops power up unknown
        #1;
        if (!$isunknown(count) || !$isunknown(done))
            $fatal(1, "logic_reset: outputs are not unknown at power-up (count %b, done %b)", count, done);
        $display("logic_reset: power-up with tm low, cmp %s, count %b, done %b", start, count, done);

        // hold tm low with cmp unknown, floating or toggling
        if (start == "unknown") begin
            run_phase("cmp unknown", UNKNOWN_CLOCKS);
            #(OFF_GRID);
            cmp = 1'bz;
            run_phase("cmp floating", UNKNOWN_CLOCKS);
            #(OFF_GRID);
            cmp = 1'b0;
        end
        cmp_running = 1'b1;
        run_phase("tm low", LOW_CLOCKS);

        // count, hold and reset, changing tm off the clock edges
        #(OFF_GRID);
        tm = 1'b1;
        run_phase("count", COUNT_CLOCKS);
        if (done !== 1'b1)
            $fatal(1, "logic_reset: done is %b after %0d clocks of tm high", done, COUNT_CLOCKS);
        run_phase("held", HELD_CLOCKS);
        #(OFF_GRID);
        tm = 1'b0;
        run_phase("reset", LOW_CLOCKS);

        unknown_outputs = 0;
        foreach (unknown_bit[i])
            unknown_outputs += unknown_bit[i];
        $display("logic_reset: %0d unknown output bits", unknown_outputs);
        $finish;
    end

endmodule
