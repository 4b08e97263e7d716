// Counter wrapper for d_cosim

`timescale 1ns/1ps

// Keep one input and one output vector, because Verilator's port
// reordering would otherwise scramble the bridge order in the deck.
module haygm_counter_cosim (
    input  logic [2:0]  in,
    output logic [10:0] out
);

    haygm_counter counter (
        .clk  (in[0]),
        .tm   (in[1]),
        .cmp  (in[2]),
        .count(out[9:0]),
        .done (out[10])
    );

endmodule
