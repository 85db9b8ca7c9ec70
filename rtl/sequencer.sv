module sequencer #(
    parameter int SOFT_CYCLES = 2,
    parameter int MAIN_CYCLES = 1
) (
    input  logic clk,
    input  logic rst_n,
    input  logic sleep,
    output logic soft_n,
    output logic main_n,
    output logic iso,
    output logic ready,
    output logic clk_gated
);

    // steps along the sequence, held in gray code
    localparam int Asleep = 0;
    localparam int MainOn = SOFT_CYCLES + 1;
    localparam int Run = SOFT_CYCLES + MAIN_CYCLES + 1;
    localparam int Drain = Run + 1;
    localparam int Isolate = Run + 2;

    if (SOFT_CYCLES < 1 || MAIN_CYCLES < 1 || Isolate > 7) begin : g_bad_counts
        $error("sequencer: SOFT_CYCLES and MAIN_CYCLES must be at least 1 and sum to at most 4");
    end

    function automatic logic [2:0] to_gray(input logic [2:0] value);
        return value ^ (value >> 1);
    endfunction

    function automatic logic [2:0] from_gray(input logic [2:0] code);
        return {code[2], code[2] ^ code[1], code[2] ^ code[1] ^ code[0]};
    endfunction

    logic [2:0] state;
    logic [2:0] state_next;
    logic [2:0] step;
    logic       asleep;
    logic       awake;
    logic       enable;
    logic       reset;
    logic       hold;
    logic       hold_n;
    logic       hold_set;
    logic       hold_clear;
    logic       hold_force;
    logic       clk_held_n;
    logic       clk_held;

    assign step = from_gray(state);
    assign asleep = (step == Asleep) & sleep;
    assign awake = ~asleep;
    assign enable = rst_n & awake;
    assign reset = ~rst_n;

    // clock hold ahead of the clock gate
    // The lgcp's own clock inverters follow clk even with its gate closed, so
    // in sleep clk is stopped at the nand. hold changes only while clk is low,
    // and clk drives the outer transistor of each stack so that no inner node
    // of these cells toggles in sleep.
    sg13g2_nor3_1 u_hold_set (
        .A(clk),
        .B(awake),
        .C(hold),
        .Y(hold_set)
    );

    sg13g2_nor4_1 u_hold_clear (
        .A(clk),
        .B(asleep),
        .C(hold_n),
        .D(reset),
        .Y(hold_clear)
    );

    sg13g2_nor2_1 u_hold (
        .A(hold_clear),
        .B(hold_n),
        .Y(hold)
    );

    // reset sets hold in the low phase, so the latch never starts unknown
    sg13g2_nor2_1 u_hold_force (
        .A(clk),
        .B(rst_n),
        .Y(hold_force)
    );

    sg13g2_nor3_1 u_hold_n (
        .A(hold_set),
        .B(hold),
        .C(hold_force),
        .Y(hold_n)
    );

    sg13g2_nand2_1 u_clk_hold (
        .A(hold_n),
        .B(clk),
        .Y(clk_held_n)
    );

    sg13g2_inv_1 u_clk_held (
        .A(clk_held_n),
        .Y(clk_held)
    );

    // clock gate
    sg13g2_lgcp_1 u_clock_gate (
        .CLK (clk_held),
        .GATE(enable),
        .GCLK(clk_gated)
    );

    // every step but run advances unconditionally, so the first gated
    // edge after sleep falls starts the wake without sampling sleep
    always_comb begin
        if (step == Run && !sleep) begin
            state_next = state;
        end else if (step >= Isolate) begin
            state_next = to_gray(3'(Asleep));
        end else begin
            state_next = to_gray(step + 3'd1);
        end
    end

    always_ff @(posedge clk_gated or negedge rst_n) begin
        if (!rst_n) begin
            state <= to_gray(3'(Asleep));
        end else begin
            state <= state_next;
        end
    end

    // outputs
    assign soft_n = (step == Asleep);
    assign main_n = (step < MainOn);
    assign iso = !(step == Run || step == Drain);
    assign ready = (step == Run);

endmodule
