module ishvane_logic (
    input  logic       rst_n,
    input  logic       p2,
    input  logic       p3,
    input  logic       p4,
    input  logic       cx,
    input  logic       ca1,
    input  logic       ca2,
    input  logic       g1p,
    input  logic       g1n,
    input  logic       g2p,
    input  logic       g2n,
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
    logic              sign_a1;
    logic              sign_a2;
    logic              sign_a2_held;
    logic              chop_next;
    logic              cx_n;
    logic              ca1_n;

    // guarded shifts toward zero, each taken only where dec() gives 0
    logic              guard1_up;
    logic              guard1_down;
    logic              guard1_up_held;
    logic              guard1_down_held;
    logic              guard2_up_held;
    logic              guard2_down_held;
    logic              guard2_up;
    logic              guard2_down;

    // select terms for either level of the deciding comparator
    logic              t1p_if_cx;
    logic              t1p_if_not_cx;
    logic              t1n_if_cx;
    logic              t1n_if_not_cx;
    logic              t2p_if_ca1;
    logic              t2p_if_not_ca1;
    logic              t2n_if_ca1;
    logic              t2n_if_not_ca1;

    // comparator outputs, chop removed
    assign sign_a1 = ~ca1_n ^ chop;
    assign sign_a2 = ca2 ^ chop;

    // The chop XOR, the held sign and the guards are folded into terms that
    // settle before the strobe, so a decision reaches its select through one
    // NAND-NAND mux and meets the 0.6 ns from comparator to DAC select.
    // s(a1) is read behind the select's inverter, so its registers add no
    // load to ca1.
    ishvane_inverter invert_cx  (.a(cx),  .y(cx_n));
    ishvane_inverter invert_ca1 (.a(ca1), .y(ca1_n));

    ishvane_select select_t1p (.select(cx),  .select_n(cx_n),  .high(t1p_if_cx),  .low(t1p_if_not_cx),  .chosen(t1p));
    ishvane_select select_t1n (.select(cx),  .select_n(cx_n),  .high(t1n_if_cx),  .low(t1n_if_not_cx),  .chosen(t1n));
    ishvane_select select_t2p (.select(ca1), .select_n(ca1_n), .high(t2p_if_ca1), .low(t2p_if_not_ca1), .chosen(t2p));
    ishvane_select select_t2n (.select(ca1), .select_n(ca1_n), .high(t2n_if_ca1), .low(t2n_if_not_ca1), .chosen(t2n));

    // Both guards of one residue high cannot happen in a working circuit, so
    // such a pair counts as neither guard: no guarded shift, no suppression.
    assign guard1_up   = g1p & ~g1n;
    assign guard1_down = g1n & ~g1p;

    // an a2 guard yields to the opposite a1 guard, which read the same a1
    assign guard2_up   = guard2_up_held & ~guard1_down;
    assign guard2_down = guard2_down_held & ~guard1_up;

    assign shift1 = t1p ? 6'sd2 : (t1n ? -6'sd2 : 6'sd0);
    assign shift2 = t2p ? 6'sd2 : (t2n ? -6'sd2 : 6'sd0);
    assign y = y_held[3:0];

    // The a2 reading and guards resolve within 0.1 ns of the x reading at s1,
    // and d_cosim loses an output change when two output-changing inputs share
    // a time step. So they reach t2 and Y only through this register, on p2's rise.
    always_ff @(posedge p2) begin
        sign_a2_held     <= sign_a2;
        guard2_up_held   <= g2p & ~g2n;
        guard2_down_held <= g2n & ~g2p;
        y_held           <= code2 + (sign_a2 ? 6'sd1 : -6'sd1);
    end

    // The a1 guards resolve within 0.1 ns of ca1 and wait for p3's fall in the
    // same way. The t2 terms change here, 2 ns before p4 rises, so each one is
    // registered whole and reaches its select through the mux alone.
    always_ff @(negedge p3) begin
        guard1_up_held   <= guard1_up;
        guard1_down_held <= guard1_down;
        t2p_if_ca1       <= chop ? sign_a2_held & guard2_up : sign_a2_held | guard2_up;
        t2p_if_not_ca1   <= chop ? sign_a2_held | guard2_up : sign_a2_held & guard2_up;
        t2n_if_ca1       <= chop ? ~sign_a2_held | guard2_down : ~sign_a2_held & guard2_down;
        t2n_if_not_ca1   <= chop ? ~sign_a2_held & guard2_down : ~sign_a2_held | guard2_down;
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
    // decodes a held reading with the wrong chop. The t1 terms take the chop,
    // s(a1) and a1 guards of the next period.
    assign chop_next = rst_n ? ~chop : 1'b0;

    always_ff @(negedge p4) begin
        chop          <= chop_next;
        t1p_if_cx     <= chop_next ? sign_a1 & guard1_up_held : sign_a1 | guard1_up_held;
        t1p_if_not_cx <= chop_next ? sign_a1 | guard1_up_held : sign_a1 & guard1_up_held;
        t1n_if_cx     <= chop_next ? ~sign_a1 | guard1_down_held : ~sign_a1 & guard1_down_held;
        t1n_if_not_cx <= chop_next ? ~sign_a1 & guard1_down_held : ~sign_a1 | guard1_down_held;
    end

endmodule

module ishvane_select (
    input  logic select,
    input  logic select_n,
    input  logic high,
    input  logic low,
    output logic chosen
);

    logic high_n;
    logic low_n;

    ishvane_nand pick_high (.a(select),   .b(high),  .y(high_n));
    ishvane_nand pick_low  (.a(select_n), .b(low),   .y(low_n));
    ishvane_nand merge     (.a(high_n),   .b(low_n), .y(chosen));

endmodule

// Synthesis keeps these boundaries, so the mux is not merged back into an XOR
// behind the comparator, nor into a kit mux, whose select input is slower.
(* keep_hierarchy *)
module ishvane_inverter (
    input  logic a,
    output logic y
);

    assign y = ~a;

endmodule

(* keep_hierarchy *)
module ishvane_nand (
    input  logic a,
    input  logic b,
    output logic y
);

    assign y = ~(a & b);

endmodule
