// gurquad_ctrl for d_cosim: one input and one output vector, most significant bit first in the deck
`timescale 1ns / 1ps

module gurquad_ctrl_cosim (
    input  logic [2:0] controls,
    output logic [2:0] states
);

    gurquad_ctrl ctrl (
        .clk(controls[2]), .rst_n(controls[1]), .enable_req(controls[0]),
        .bias_en(states[2]), .lo_en(states[1]), .ready(states[0])
    );

endmodule
