module ishvane_cosim (
    input  wire [5:0] inputs,
    output wire [8:0] outputs
);

    // vlnggen reorders ports, so the logic sees one input and one output vector
    ishvane_logic core (
        .rst_n (inputs[5]),
        .p2    (inputs[4]),
        .p4    (inputs[3]),
        .cx    (inputs[2]),
        .ca1   (inputs[1]),
        .ca2   (inputs[0]),
        .t1p   (outputs[8]),
        .t1n   (outputs[7]),
        .t2p   (outputs[6]),
        .t2n   (outputs[5]),
        .chop  (outputs[4]),
        .y     (outputs[3:0])
    );

endmodule
