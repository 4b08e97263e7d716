// Counter self-checking testbench

`timescale 1ns/1ps

module tb_counter;

    logic       clk = 1'b0;
    logic       tm = 1'b0;
    logic       cmp = 1'b0;
    logic [9:0] count;
    logic       done;

    real cmp_half_ns = 50.0;
    int  expected = 200;
    int  errors = 0;
    realtime tm_rise, done_rise;
    logic [9:0] held;

    haygm_counter dut (.clk(clk), .tm(tm), .cmp(cmp), .count(count), .done(done));

    always #5 clk = ~clk;

    // start cmp off the clock grid to avoid sampling on its edges
    initial begin
        #3.3;
        forever #(cmp_half_ns) cmp = ~cmp;
    end

    task automatic check(input bit ok, input string what);
        if (ok)
            $display("tb_counter: ok   %s", what);
        else begin
            $display("tb_counter: FAIL %s (count %0d, done %0b, t %0t)", what, count, done, $realtime);
            errors++;
        end
    endtask

    initial begin
        void'($value$plusargs("cmp_half_ns=%f", cmp_half_ns));
        void'($value$plusargs("expected=%d", expected));
        $display("tb_counter: cmp half period %0.3f ns, expecting %0d", cmp_half_ns, expected);

        // hold tm low with cmp running
        #2000;
        check(count == 0 && done == 1'b0, "idle with tm low");

        // raise tm and wait for done
        tm = 1'b1;
        tm_rise = $realtime;
        fork
            @(posedge done);
            #20000;
        join_any
        disable fork;
        done_rise = $realtime;
        check(done === 1'b1, "done raised");
        check(done_rise - tm_rise > 13000.0 && done_rise - tm_rise < 13060.0, "gate closes 13 us after tm");
        check(count >= expected - 1 && count <= expected + 1, $sformatf("count %0d within 1 of %0d", count, expected));

        // hold the count while tm stays high
        held = count;
        #3000;
        check(count == held && done == 1'b1, "count held after done");

        // drop tm and see the reset
        tm = 1'b0;
        #50;
        check(count == 0 && done == 1'b0, "reset after tm falls");

        if (errors == 0)
            $display("tb_counter: PASS");
        else
            $display("tb_counter: FAIL %0d checks", errors);
        $finish;
    end

endmodule
