`timescale 1ns / 1ps

// d_cosim maps one input and one output vector, first node on the top bit
module trim_logic_top (
    input  logic [3:0] inputs,
    output logic [4:0] outputs
);

    trim_search search (
        .clk(inputs[3]),
        .rst_n(inputs[2]),
        .start(inputs[1]),
        .above(inputs[0]),
        .trim(outputs[3:0]),
        .done(outputs[4])
    );

endmodule
