`timescale 1ps / 1ps

module logic_reset;

    parameter integer SEED = 1;
    parameter integer CLOCKS = 400;
    parameter integer FIRST_RELEASE = 4;
    parameter integer PULSES = 12;

    localparam integer PERIOD = 62500;
    localparam integer P2_RISE = 15800;
    localparam integer P2_FALL = 30500;
    localparam integer P3_RISE = 31500;
    localparam integer P3_FALL = 44500;
    localparam integer P4_RISE = 46500;
    localparam integer P4_FALL = 61500;
    localparam integer S1 = 12300;
    localparam integer S2 = 30800;

    // regeneration 0.3 to 1.5 ns, then 0.3 ns of SR latch
    localparam integer DECISION_EARLIEST = 600;
    localparam integer DECISION_SPREAD = 1200;

    // t1 settled, p2 high, t2 and chop settled, Y settled
    localparam integer CHECKS_PER_CLOCK = 4;
    localparam logic [CHECKS_PER_CLOCK*32-1:0] CHECK_INSTANTS = {32'd15500, 32'd30000, 32'd46000, 32'd62000};

    logic       rst_n;
    logic       p2;
    logic       p3;
    logic       p4;
    logic       cx;
    logic       ca1;
    logic       ca2;
    logic       g1p;
    logic       g1n;
    logic       g2p;
    logic       g2n;
    wire        t1p;
    wire        t1n;
    wire        t2p;
    wire        t2n;
    wire        chop;
    wire  [3:0] y;

    integer seed = SEED;
    integer unknown = 0;
    integer checks = 0;
    integer p2_rises = 0;
    integer p3_falls = 0;
    integer p4_falls = 0;
    integer released = 0;

    ishvane_logic dut (
        .rst_n (rst_n),
        .p2    (p2),
        .p3    (p3),
        .p4    (p4),
        .cx    (cx),
        .ca1   (ca1),
        .ca2   (ca2),
        .g1p   (g1p),
        .g1n   (g1n),
        .g2p   (g2p),
        .g2n   (g2n),
        .t1p   (t1p),
        .t1n   (t1n),
        .t2p   (t2p),
        .t2n   (t2n),
        .chop  (chop),
        .y     (y)
    );

    function automatic integer draw(input integer range);
        draw = $unsigned($random(seed)) % range;
    endfunction

    // clock phases
    initial begin
        p2 = 1'b0;
        p3 = 1'b0;
        p4 = 1'b0;
        forever begin
            #(P2_RISE) p2 = 1'b1;
            #(P2_FALL - P2_RISE) p2 = 1'b0;
            #(P3_RISE - P2_FALL) p3 = 1'b1;
            #(P3_FALL - P3_RISE) p3 = 1'b0;
            #(P4_RISE - P3_FALL) p4 = 1'b1;
            #(P4_FALL - P4_RISE) p4 = 1'b0;
            #(PERIOD - P4_FALL);
        end
    end

    always @(posedge p2) p2_rises = p2_rises + 1;
    always @(negedge p3) p3_falls = p3_falls + 1;
    always @(negedge p4) p4_falls = p4_falls + 1;

    // comparator and guard decisions, random bits at random instants after each strobe
    initial begin
        integer n;
        integer x_at;
        integer a2_at;
        integer a1_at;
        integer g1p_at;
        integer g1n_at;
        integer g2p_at;
        integer g2n_at;
        cx = 1'bx;
        ca1 = 1'bx;
        ca2 = 1'bx;
        g1p = 1'bx;
        g1n = 1'bx;
        g2p = 1'bx;
        g2n = 1'bx;
        for (n = 0; n < CLOCKS; n = n + 1) begin
            x_at = S1 + DECISION_EARLIEST + draw(DECISION_SPREAD);
            a2_at = S1 + DECISION_EARLIEST + draw(DECISION_SPREAD);
            g2p_at = S1 + DECISION_EARLIEST + draw(DECISION_SPREAD);
            g2n_at = S1 + DECISION_EARLIEST + draw(DECISION_SPREAD);
            a1_at = S2 + DECISION_EARLIEST + draw(DECISION_SPREAD);
            g1p_at = S2 + DECISION_EARLIEST + draw(DECISION_SPREAD);
            g1n_at = S2 + DECISION_EARLIEST + draw(DECISION_SPREAD);
            fork
                #(x_at) cx = draw(2);
                #(a2_at) ca2 = draw(2);
                #(g2p_at) g2p = draw(2);
                #(g2n_at) g2n = draw(2);
                #(a1_at) ca1 = draw(2);
                #(g1p_at) g1p = draw(2);
                #(g1n_at) g1n = draw(2);
            join_none
            #(PERIOD);
        end
    end

    // Reset from the start, released at a period start, then pulses asserted at
    // random instants and each released at a later period start.
    initial begin
        integer pulse;
        integer clock;
        integer width;
        rst_n = 1'b0;
        #(FIRST_RELEASE * PERIOD);
        rst_n = 1'b1;
        released = 1;
        clock = FIRST_RELEASE;
        for (pulse = 0; pulse < PULSES; pulse = pulse + 1) begin
            clock = clock + 8 + draw(16);
            width = 1 + draw(3);
            if (clock + width < CLOCKS) begin
                #(clock * PERIOD + draw(PERIOD) - $time) rst_n = 1'b0;
                $display("reset test: rst_n low from %0t ps to clock %0d", $time, clock + width);
                #((clock + width) * PERIOD - $time) rst_n = 1'b1;
                clock = clock + width;
            end
        end
    end

    // every X or Z output bit
    task automatic check(input integer n);
        logic [8:0] outputs;
        integer bit_index;
        outputs = {t1p, t1n, t2p, t2n, chop, y};
        for (bit_index = 0; bit_index < 9; bit_index = bit_index + 1) begin
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                unknown = unknown + 1;
                if (unknown <= 20)
                    $display("reset test: clock %0d at %0t ps: outputs %b", n, $time, outputs);
            end
        end
        checks = checks + 1;
    endtask

    initial begin
        integer n;
        integer k;
        for (n = 0; n < CLOCKS; n = n + 1) begin
            for (k = 0; k < CHECKS_PER_CLOCK; k = k + 1) begin
                #(n * PERIOD + CHECK_INSTANTS[(CHECKS_PER_CLOCK - 1 - k) * 32 +: 32] - $time);
                // the held signs and guards have no reset, so checks wait for one edge of each
                if (released && p2_rises > 0 && p3_falls > 0 && p4_falls > 0)
                    check(n);
            end
        end
        $display("reset test: seed %0d, clocks %0d", SEED, CLOCKS);
        $display("checks = %0d", checks);
        $display("unknown = %0d", unknown);
        $display("reset test: end");
        $finish;
    end

endmodule
