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
    logic signed [5:0] y_next;
    logic signed [5:0] y_held;
    logic signed [5:0] shift1;
    logic signed [5:0] shift2;
    logic              sign_x;
    logic              sign_a1;
    logic              sign_a2;
    logic              sign_a1_held;

    // comparator outputs, chop removed
    assign sign_x  = cx ^ chop;
    assign sign_a1 = ca1 ^ chop;
    assign sign_a2 = ca2 ^ chop;

    // decisions
    assign t1p = sign_x & sign_a1_held;
    assign t1n = ~sign_x & ~sign_a1_held;
    assign t2p = sign_a1 & sign_a2;
    assign t2n = ~sign_a1 & ~sign_a2;

    assign shift1 = t1p ? 6'sd2 : (t1n ? -6'sd2 : 6'sd0);
    assign shift2 = t2p ? 6'sd2 : (t2n ? -6'sd2 : 6'sd0);

    // quantizer
    assign y_next = code2 + (sign_a2 ? 6'sd1 : -6'sd1);
    assign y = y_held[3:0];

    always_ff @(negedge p2 or negedge rst_n) begin
        if (!rst_n) begin
            y_held <= '0;
            code1  <= '0;
        end else begin
            y_held <= y_next;
            code1  <= code1 + shift1 - y_next;
        end
    end

    always_ff @(negedge p4 or negedge rst_n) begin
        if (!rst_n) begin
            code2 <= '0;
            chop  <= 1'b0;
        end else begin
            code2 <= code2 + code1 + shift2 - y_held;
            chop  <= ~chop;
        end
    end

    // s(a1) is needed by t1 of the next period; decisions stay live in reset
    always_ff @(negedge p4) begin
        sign_a1_held <= sign_a1;
    end

endmodule
