// Counter bench against edge times

`timescale 1ps/1ps

module tb_logic;

    localparam longint PERIOD      = 10000;
    localparam longint FIRST_CLOCK = 5000;
    localparam longint GUARD       = 1000;
    localparam longint OFF_GRID    = 3300;
    localparam int     LATENCY     = 2;
    localparam int     SETTLE      = 300;
    localparam int     GATE        = 1000;
    localparam int     HOLD        = 200;
    localparam int     TAIL        = 20;
    localparam int     COUNT_MAX   = 1023;
    localparam int     RUNS_MAX    = 2;

    // phases of the reference
    localparam int IDLE     = 0;
    localparam int COUNTING = 1;
    localparam int CLOSING  = 2;
    localparam int HELD     = 3;
    localparam int RESET    = 4;

    // checks, each reported once for each count
    localparam int CHECK_IDLE  = 0;
    localparam int CHECK_COUNT = 1;
    localparam int CHECK_DONE  = 2;
    localparam int CHECK_FINAL = 3;
    localparam int CHECK_HELD  = 4;
    localparam int CHECK_RESET = 5;
    localparam int CHECKS      = 6;

    logic       clk = 1'b0;
    logic       tm = 1'b0;
    logic       cmp = 1'b0;
    logic [9:0] count;
    logic       done;

    string   case_name, edge_file;
    longint  edges[$];
    longint  tm_times[$];
    longint  tm_rise, tm_fall, tm_again;
    int      expected, preload, preload_cycle;
    int      cycles;
    int      errors;

    // reference state after each clock edge
    bit      tm_sample[];
    bit      level[];
    int      reference_count[];
    bit      reference_done[];
    int      phase[];
    int      run_of[];
    int      close_cycle[1:RUNS_MAX];
    int      runs;

    // first failure of each check in each count
    bit      failed[CHECKS][0:RUNS_MAX];
    string   first_failure[CHECKS][0:RUNS_MAX];
    bit      used[CHECKS][0:RUNS_MAX];

    haygm_counter dut (.clk(clk), .tm(tm), .cmp(cmp), .count(count), .done(done));

    always #(PERIOD / 2) clk = ~clk;

    function automatic longint clock_edge(input longint index);
        return FIRST_CLOCK + index * PERIOD;
    endfunction

    function automatic longint first_edge_after(input longint t);
        longint index;
        index = (t - FIRST_CLOCK) / PERIOD;
        while (clock_edge(index) <= t)
            index++;
        while (index > 0 && clock_edge(index - 1) > t)
            index--;
        return index;
    endfunction

    function automatic bit off_clock(input longint t);
        longint phase_ps;
        phase_ps = ((t - FIRST_CLOCK) % PERIOD + PERIOD) % PERIOD;
        return phase_ps >= GUARD && phase_ps <= PERIOD - GUARD;
    endfunction

    function automatic string check_name(input int check, input int run);
        string name;
        case (check)
            CHECK_IDLE:  name = "idle";
            CHECK_COUNT: name = "count";
            CHECK_DONE:  name = "done";
            CHECK_FINAL: name = "final";
            CHECK_HELD:  name = "held";
            default:     name = "reset";
        endcase
        if (run == 0)
            return name;
        return $sformatf("%s %0d", name, run);
    endfunction

    // read the case
    task automatic read_case();
        int     file;
        longint value;
        if (!$value$plusargs("case=%s", case_name) || !$value$plusargs("edges=%s", edge_file)
                || !$value$plusargs("tm_rise=%d", tm_rise) || !$value$plusargs("expected=%d", expected))
            $fatal(1, "logic: +case, +edges, +tm_rise and +expected are required");
        if (!$value$plusargs("tm_fall=%d", tm_fall))
            tm_fall = 0;
        if (!$value$plusargs("tm_again=%d", tm_again))
            tm_again = 0;
        if (!$value$plusargs("preload=%d", preload))
            preload = -1;
        if (!$value$plusargs("preload_cycle=%d", preload_cycle))
            preload_cycle = -1;
        if ((tm_fall == 0) != (tm_again == 0))
            $fatal(1, "logic: case %s gives only one of +tm_fall and +tm_again", case_name);

        file = $fopen(edge_file, "r");
        if (file == 0)
            $fatal(1, "logic: cannot open %s", edge_file);
        while ($fscanf(file, "%d", value) == 1)
            edges.push_back(value);
        if (!$feof(file))
            $fatal(1, "logic: %s holds a line that is not a time in ps", edge_file);
        $fclose(file);
        if (edges.size() == 0)
            $fatal(1, "logic: %s holds no edges", edge_file);
    endtask

    // set the tm waveform and the simulated length
    task automatic plan_tm();
        longint last_rise, close_edge;
        tm_times.push_back(tm_rise);
        last_rise = tm_rise;
        if (tm_fall != 0) begin
            if (!(tm_rise < tm_fall && tm_fall < tm_again))
                $fatal(1, "logic: case %s needs tm_rise < tm_fall < tm_again", case_name);
            tm_times.push_back(tm_fall);
            tm_times.push_back(tm_again);
            last_rise = tm_again;
        end

        // drop tm HOLD periods after the last count closes
        close_edge = first_edge_after(last_rise) + SETTLE + GATE + LATENCY - 1;
        tm_times.push_back(clock_edge(close_edge + HOLD) + OFF_GRID);
        cycles = first_edge_after(tm_times[$]) + LATENCY + TAIL;
    endtask

    // keep every cmp and tm edge clear of the sampling clock edges
    task automatic check_stimulus();
        for (int i = 0; i < edges.size(); i++) begin
            if (i > 0 && edges[i] <= edges[i - 1])
                $fatal(1, "logic: %s is not in ascending order at line %0d", edge_file, i + 1);
            if (edges[i] <= 0 || !off_clock(edges[i]))
                $fatal(1, "logic: cmp edge at %0d ps lies within %0d ps of a clock edge", edges[i], GUARD);
        end
        foreach (tm_times[i])
            if (!off_clock(tm_times[i]))
                $fatal(1, "logic: tm edge at %0d ps lies within %0d ps of a clock edge", tm_times[i], GUARD);
    endtask

    // sample tm and cmp at every clock edge
    task automatic sample_inputs();
        int edge_index, tm_index;
        bit cmp_level, tm_level;
        tm_sample = new[cycles];
        level = new[cycles];
        edge_index = 0;
        tm_index = 0;
        cmp_level = 1'b0;
        tm_level = 1'b0;
        for (int k = 0; k < cycles; k++) begin
            while (edge_index < edges.size() && edges[edge_index] < clock_edge(k)) begin
                cmp_level = !cmp_level;
                edge_index++;
            end
            while (tm_index < tm_times.size() && tm_times[tm_index] < clock_edge(k)) begin
                tm_level = !tm_level;
                tm_index++;
            end
            level[k] = cmp_level;
            tm_sample[k] = tm_level;
        end
    endtask

    // Build the reference. A change of cmp between samples m-1 and m reaches the count at clock
    // edge m + LATENCY, two synchroniser flops later, and tm's samples are delayed the same way.
    // A count that starts with tm's first high sample a takes the changes of samples a + SETTLE
    // to a + SETTLE + GATE - 1, and done rises at the edge that carries the last of them.
    task automatic build_reference();
        int count_now, age, start;
        bit done_now;
        reference_count = new[cycles];
        reference_done = new[cycles];
        phase = new[cycles];
        run_of = new[cycles];
        count_now = 0;
        done_now = 1'b0;
        runs = 0;
        start = 0;
        for (int k = 0; k < cycles; k++) begin
            int m;
            m = k - LATENCY;
            phase[k] = runs == 0 ? IDLE : RESET;
            if (m >= 0 && !tm_sample[m]) begin
                count_now = 0;
                done_now = 1'b0;
            end else if (m >= 0) begin
                if (m == 0 || !tm_sample[m - 1]) begin
                    runs++;
                    if (runs > RUNS_MAX)
                        $fatal(1, "logic: case %s raises tm more than %0d times", case_name, RUNS_MAX);
                    start = m;
                end
                age = m - start;
                if (age >= SETTLE && age < SETTLE + GATE && m > 0 && level[m] != level[m - 1]
                        && count_now != COUNT_MAX)
                    count_now++;
                phase[k] = done_now ? HELD : COUNTING;
                if (age == SETTLE + GATE - 1) begin
                    done_now = 1'b1;
                    close_cycle[runs] = k;
                    phase[k] = CLOSING;
                end
            end
            if (k == preload_cycle)
                count_now = preload;
            reference_count[k] = count_now;
            reference_done[k] = done_now;
            run_of[k] = runs;
        end

        if (reference_count[close_cycle[runs]] != expected)
            $fatal(1, "logic: case %s reference count %0d differs from the expected %0d it was given",
                   case_name, reference_count[close_cycle[runs]], expected);
    endtask

    task automatic note(input int check, input int run, input bit ok, input int k, input string what);
        used[check][run] = 1'b1;
        if (ok || failed[check][run])
            return;
        failed[check][run] = 1'b1;
        first_failure[check][run] = $sformatf("cycle %0d at %0d ps: %s", k, clock_edge(k), what);
    endtask

    // compare the outputs with the reference in one clock period
    task automatic compare(input int k);
        int    run;
        string seen;
        run = run_of[k];
        seen = $sformatf("count %0d done %b, reference %0d %0b", count, done, reference_count[k], reference_done[k]);
        case (phase[k])
            IDLE:
                note(CHECK_IDLE, 0, count === 10'd0 && done === 1'b0, k, seen);
            COUNTING: begin
                note(CHECK_COUNT, run, count === 10'(reference_count[k]), k, seen);
                note(CHECK_DONE, run, done === 1'b0, k, seen);
            end
            CLOSING: begin
                note(CHECK_FINAL, run, count === 10'(reference_count[k]), k, seen);
                note(CHECK_DONE, run, done === 1'b1, k, seen);
            end
            HELD:
                note(CHECK_HELD, run, count === 10'(reference_count[close_cycle[run]]) && done === 1'b1, k, seen);
            RESET:
                note(CHECK_RESET, run, count === 10'd0 && done === 1'b0, k, seen);
        endcase
    endtask

    task automatic report();
        int case_errors;
        case_errors = 0;
        for (int run = 0; run <= RUNS_MAX; run++)
            for (int check = 0; check < CHECKS; check++) begin
                if (!used[check][run])
                    continue;
                if (failed[check][run]) begin
                    case_errors++;
                    $display("logic: case %s check %s FAIL (%s)", case_name,
                             check_name(check, runs > 1 ? run : 0), first_failure[check][run]);
                end else
                    $display("logic: case %s check %s ok", case_name, check_name(check, runs > 1 ? run : 0));
            end
        if (!used[CHECK_FINAL][runs])
            $fatal(1, "logic: case %s never reached the close of its last count", case_name);
        errors = case_errors;
        if (errors == 0)
            $display("logic: case %s expected %0d ok", case_name, expected);
        else
            $display("logic: case %s expected %0d FAIL (%0d checks)", case_name, expected, errors);
        $display("logic: %0d errors", errors);
    endtask

    initial begin
        read_case();
        plan_tm();
        check_stimulus();
        sample_inputs();
        build_reference();
        $display("logic: case %s, %0d cmp edges, %0d tm edges, %0d clock periods",
                 case_name, edges.size(), tm_times.size(), cycles);

        fork
            // drive cmp from the edge times
            foreach (edges[i]) begin
                #(edges[i] - $time);
                cmp = !cmp;
            end

            // drive tm
            foreach (tm_times[i]) begin
                #(tm_times[i] - $time);
                tm = !tm;
            end

            // The gate holds 1000 clock periods, so a count from zero can't reach 1023. Load the
            // count register between two clock edges to bring it near the saturation.
            if (preload_cycle >= 0) begin
                #(clock_edge(preload_cycle) + GUARD - $time);
                dut.count = 10'(preload);
            end
        join_none

        // check every period from the first reset on, in the middle of the period
        for (int k = 0; k < cycles; k++) begin
            @(negedge clk);
            if (k >= LATENCY)
                compare(k);
        end

        report();
        $finish;
    end

endmodule
