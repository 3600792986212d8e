module ishvane_cosim (
    input  wire [10:0] inputs,
    output wire [8:0]  outputs
);

    // vlnggen reorders ports, so the logic sees one input and one output vector
    ishvane_logic core (
        .rst_n (inputs[10]),
        .p2    (inputs[9]),
        .p3    (inputs[8]),
        .p4    (inputs[7]),
        .cx    (inputs[6]),
        .ca1   (inputs[5]),
        .ca2   (inputs[4]),
        .g1p   (inputs[3]),
        .g1n   (inputs[2]),
        .g2p   (inputs[1]),
        .g2n   (inputs[0]),
        .t1p   (outputs[8]),
        .t1n   (outputs[7]),
        .t2p   (outputs[6]),
        .t2n   (outputs[5]),
        .chop  (outputs[4]),
        .y     (outputs[3:0])
    );

endmodule
