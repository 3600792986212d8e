module ishvane_logic (
    input  logic       rst_n,
    input  logic       p2,
    input  logic       p4,
    input  logic       cx,
    input  logic       ca1,
    input  logic       ca2,
    output logic       t1p,
    output logic       t1n,
    output logic       t2p,
    output logic       t2n,
    output logic       chop,
    output logic [3:0] y
);

    // codes are kept in half-LSB units, so y = code2 + s(a2) is an integer
    logic signed [5:0] code1;
    logic signed [5:0] code2;
    logic signed [5:0] y_held;
    logic signed [5:0] shift1;
    logic signed [5:0] shift2;
    logic              sign_x;
    logic              sign_a1;
    logic              sign_a2;
    logic              sign_a1_held;
    logic              sign_a2_held;

    // comparator outputs, chop removed
    assign sign_x  = cx ^ chop;
    assign sign_a1 = ca1 ^ chop;
    assign sign_a2 = ca2 ^ chop;

    // decisions
    assign t1p = sign_x & sign_a1_held;
    assign t1n = ~sign_x & ~sign_a1_held;
    assign t2p = sign_a1 & sign_a2_held;
    assign t2n = ~sign_a1 & ~sign_a2_held;

    assign shift1 = t1p ? 6'sd2 : (t1n ? -6'sd2 : 6'sd0);
    assign shift2 = t2p ? 6'sd2 : (t2n ? -6'sd2 : 6'sd0);
    assign y = y_held[3:0];

    // The a2 reading resolves within 0.1 ns of the x reading at s1, and d_cosim
    // loses an output change when two output-changing inputs share a time step.
    // So s(a2) reaches t2 and Y only through this register, on p2's rise.
    always_ff @(posedge p2) begin
        sign_a2_held <= sign_a2;
        y_held       <= code2 + (sign_a2 ? 6'sd1 : -6'sd1);
    end

    // integrator 1 code, from the held output
    always_ff @(negedge p2 or negedge rst_n) begin
        if (!rst_n)
            code1 <= '0;
        else
            code1 <= code1 + shift1 - y_held;
    end

    // integrator 2 code
    always_ff @(negedge p4 or negedge rst_n) begin
        if (!rst_n)
            code2 <= '0;
        else
            code2 <= code2 + code1 + shift2 - y_held;
    end

    // Chop is cleared only at this edge, so a reset asserted mid-period never
    // decodes a held reading with the wrong chop.
    always_ff @(negedge p4) begin
        chop         <= rst_n ? ~chop : 1'b0;
        sign_a1_held <= sign_a1;
    end

endmodule
