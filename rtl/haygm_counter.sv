// Test-mode edge counter

`timescale 1ns/1ps

module haygm_counter (
    input  logic       clk,
    input  logic       tm,
    input  logic       cmp,
    output logic [9:0] count,
    output logic       done
);

    localparam logic [10:0] GATE_OPEN  = 11'd300;
    localparam logic [10:0] GATE_CLOSE = 11'd1300;
    localparam logic [9:0]  COUNT_MAX  = 10'd1023;

    logic        tm_meta, tm_sync;
    logic        cmp_meta, cmp_sync, cmp_last;
    logic [10:0] cycle;
    logic        gate, cmp_edge;

    // synchronise tm and cmp
    always_ff @(posedge clk) begin
        tm_meta  <= tm;
        tm_sync  <= tm_meta;
        cmp_meta <= cmp;
        cmp_sync <= cmp_meta;
        cmp_last <= cmp_sync;
    end

    // open the gate after the settling wait
    always_comb begin
        gate     = (cycle >= GATE_OPEN) && (cycle < GATE_CLOSE);
        cmp_edge = cmp_sync ^ cmp_last;
    end

    // count both edges inside the gate, then hold
    always_ff @(posedge clk) begin
        if (!tm_sync) begin
            cycle <= '0;
            count <= '0;
            done  <= 1'b0;
        end else begin
            if (cycle != GATE_CLOSE)
                cycle <= cycle + 11'd1;

            if (gate && cmp_edge && count != COUNT_MAX)
                count <= count + 10'd1;

            if (cycle == GATE_CLOSE - 11'd1)
                done <= 1'b1;
        end
    end

endmodule
