// =============================================================================
// prolux_decoder_cosim.sv: decoder ports as vectors for d_cosim
// =============================================================================

`timescale 1ns / 1ps

// d_cosim takes one input and one output vector, so the ports are packed here.
// The constant high bit shows that the image loaded, because a d_cosim
// instance without its image holds every output low.
module prolux_decoder_cosim (
    input  logic [2:0]  inputs,
    output logic [12:0] outputs
);

    assign outputs[12] = 1'b1;

    prolux_decoder decoder (
        .rx_clk      (inputs[0]),
        .rx_data     (inputs[1]),
        .rst_n       (inputs[2]),
        .frame_start (outputs[0]),
        .byte_data   (outputs[8:1]),
        .byte_valid  (outputs[9]),
        .frame_end   (outputs[10]),
        .code_error  (outputs[11])
    );

endmodule
