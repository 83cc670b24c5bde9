`timescale 1ns/1ps

// d_cosim hands a vector over MSB first, so a d_cosim instance lists the
// nodes as [clk rst_n sdi cmp_out] [st_en cmp_clk pass done]
module st_sequencer_cosim (
    input  wire [3:0] in,
    output wire [3:0] out
);

    st_sequencer sequencer (
        .clk(in[3]),
        .rst_n(in[2]),
        .sdi(in[1]),
        .cmp_out(in[0]),
        .st_en(out[3]),
        .cmp_clk(out[2]),
        .pass(out[1]),
        .done(out[0])
    );

endmodule
