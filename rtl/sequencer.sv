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

    logic       asleep;
    logic       awake;
    logic       soft_on;
    logic       main_on;
    logic       iso_n;
    logic       ready_core;
    logic       clk_gated_core;
    logic       wake;
    logic       dormant_set;
    logic       dormant_n;
    (* keep *)
    logic       dormant;
    logic       core_on;
    logic       core_off;
    logic       awake_n;
    logic       release_set;
    logic       core_rst_n;
    logic       core_reset;
    logic       ready_n;
    logic       clk_gated_n;

    sequencer_core #(
        .SOFT_CYCLES(SOFT_CYCLES),
        .MAIN_CYCLES(MAIN_CYCLES)
    ) u_core (
        .clk      (clk),
        .rst_n    (core_rst_n),
        .sleep    (sleep),
        .asleep   (asleep),
        .awake    (awake),
        .soft_on  (soft_on),
        .main_on  (main_on),
        .iso_n    (iso_n),
        .ready    (ready_core),
        .clk_gated(clk_gated_core)
    );

    // The shell stays on vdd while the core's rail is off and its outputs sit
    // near 0 V. Every shell gate then has two or more off transistors in
    // series, so inputs are tied together where one would stand alone. clk
    // drives the transistor next to the output of its stack, because next to
    // vdd its edges lift the inner nodes above vdd and the gate leaks several
    // times more.

    // dormant latch, driving the core's header
    // Set in the low phase after the core reaches asleep, so that the core's
    // last gated pulse is whole, and cleared while sleep is low.
    sg13g2_nor4_1 u_dormant_set (
        .A(dormant),
        .B(dormant),
        .C(awake),
        .D(clk),
        .Y(dormant_set)
    );

    sg13g2_nor4_1 u_dormant_n (
        .A(dormant),
        .B(dormant),
        .C(dormant),
        .D(dormant_set),
        .Y(dormant_n)
    );

    // two pull-ups in series, not three: the fall of sleep starts the wake
    sg13g2_nor2_1 u_wake (
        .A(sleep),
        .B(sleep),
        .Y(wake)
    );

    sg13g2_a22oi_1 u_dormant (
        .A1(dormant_n),
        .A2(dormant_n),
        .B1(wake),
        .B2(wake),
        .Y (dormant)
    );

    // core reset
    // The release latch is cleared while the core is off or rst_n is low, and
    // set in a low phase of clk once the core reports awake. awake is driven
    // from the core's own rail, so it sits near 0 V until that rail is up and
    // the core's reset state has reached its output: the release waits for the
    // rail whatever the phase in which sleep fell. A rail that comes up in the
    // high phase is released at the next falling edge, as before, so the clock
    // hold clears in that low phase and the next edge starts the wake. A rail
    // that comes up in the low phase is released at once; one that comes up
    // too close to the next rising edge for the hold to clear is taken by the
    // edge after it, and the core's gray-coded state then moves by at most one
    // step at the edge in between. An asleep core reports awake low, so it
    // never sets the latch and cannot race the dormant latch in the low phase
    // that sets dormant.
    // core_off is taken from dormant itself, the header's gate, so that it falls
    // with the header turning on as sleep falls. Taken from dormant_n, it waited
    // in a low phase of clk for awake to clear the dormant latch's set input,
    // three more gates on the wake's path. A nor and a nand with tied inputs keep
    // two off transistors in series; an o21ai on dormant_n and wake leaked 6 nA
    // at ff and 100 C against 0.7 nA for the nand.
    sg13g2_nor2_1 u_core_on (
        .A(dormant),
        .B(dormant),
        .Y(core_on)
    );

    sg13g2_nand3_1 u_core_off (
        .A(core_on),
        .B(core_on),
        .C(rst_n),
        .Y(core_off)
    );

    // awake inverted on vdd; a nand with its inputs tied puts two off
    // transistors in series while the core's rail is off
    sg13g2_nand2_1 u_awake_n (
        .A(awake),
        .B(awake),
        .Y(awake_n)
    );

    // a nor3, not a nor4 with core_off twice: one pull-up fewer on the wake's
    // path, and core_off and awake_n still put two off pmos in series in sleep
    sg13g2_nor3_1 u_release_set (
        .A(core_off),
        .B(awake_n),
        .C(clk),
        .Y(release_set)
    );

    // a nor2, not a nor3 with core_off twice: the release's last pull-up on the
    // wake's path; core_off and core_reset are both high in sleep
    sg13g2_nor2_1 u_core_rst_n (
        .A(core_off),
        .B(core_reset),
        .Y(core_rst_n)
    );

    sg13g2_a22oi_1 u_core_reset (
        .A1(release_set),
        .A2(release_set),
        .B1(core_rst_n),
        .B2(core_rst_n),
        .Y (core_reset)
    );

    // isolation
    // The core's reset state gives the forced levels, so the release makes
    // no glitch.
    sg13g2_nand2_1 u_soft_n (
        .A(soft_on),
        .B(core_rst_n),
        .Y(soft_n)
    );

    sg13g2_nand2_1 u_main_n (
        .A(main_on),
        .B(core_rst_n),
        .Y(main_n)
    );

    sg13g2_nand2_1 u_iso (
        .A(iso_n),
        .B(core_rst_n),
        .Y(iso)
    );

    sg13g2_nand2_1 u_ready_n (
        .A(ready_core),
        .B(core_rst_n),
        .Y(ready_n)
    );

    sg13g2_nor2_1 u_ready (
        .A(ready_n),
        .B(core_reset),
        .Y(ready)
    );

    sg13g2_nand2_1 u_clk_gated_n (
        .A(clk_gated_core),
        .B(core_rst_n),
        .Y(clk_gated_n)
    );

    // an inverter, not a nor, on the clock's path: the nor's series pull-up added
    // to the access time, and an inv_2 leaked 15 nA in sleep at ff against 8 for this
    sg13g2_inv_1 u_clk_gated (
        .A(clk_gated_n),
        .Y(clk_gated)
    );

endmodule

module sequencer_core #(
    parameter int SOFT_CYCLES = 2,
    parameter int MAIN_CYCLES = 1
) (
    input  logic clk,
    input  logic rst_n,
    input  logic sleep,
    // nets, so that a testbench can hold them at an unpowered core's 0 V
    output wire  asleep,
    output wire  awake,
    output logic soft_on,
    output logic main_on,
    output logic iso_n,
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

    logic [2:0] state_next;
    logic [2:0] step;
    logic       enable;
    logic       hold_set;
    logic       hold_clear;
    logic       hold_force;
    logic       clk_held_n;
    logic       clk_held;

    // Nets, and the flops take reset inverted again, so that a testbench can
    // force the core's state and reset without reaching the shell.
    wire [2:0]  state;
    wire        reset;
    wire        reset_n;
    wire        hold;
    wire        hold_n;

    assign step = from_gray(state);
    assign asleep = (step == Asleep) & sleep;
    assign awake = ~asleep;
    assign enable = rst_n & awake;
    assign reset = ~rst_n;
    assign reset_n = ~reset;

    // clock hold ahead of the clock gate
    // The lgcp's own clock inverters follow clk even with its gate closed, so
    // clk is stopped at the nand while the core waits in asleep. hold changes
    // only while clk is low, and clk drives the outer transistor of each stack
    // so that no inner node of these cells toggles then.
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

    // The state register is three of the kit's flops, which synthesis also
    // maps it to. Their reset is a level: the state is Asleep whenever reset
    // is high, from time zero too, while an edge-triggered process misses a
    // reset that is high before it starts and the clock hold then stops the
    // clock for as long as rst_n is low. Asleep is 000 in gray code, each
    // bit the flop's reset value.
    sg13g2_dfrbpq_1 u_state_0 (
        .CLK    (clk_gated),
        .D      (state_next[0]),
        .RESET_B(reset_n),
        .Q      (state[0])
    );

    sg13g2_dfrbpq_1 u_state_1 (
        .CLK    (clk_gated),
        .D      (state_next[1]),
        .RESET_B(reset_n),
        .Q      (state[1])
    );

    sg13g2_dfrbpq_1 u_state_2 (
        .CLK    (clk_gated),
        .D      (state_next[2]),
        .RESET_B(reset_n),
        .Q      (state[2])
    );

    // outputs, active high so that the shell's gates see 0 V with the core off
    assign soft_on = (step != Asleep);
    assign main_on = (step >= MainOn);
    assign iso_n = (step == Run || step == Drain);
    assign ready = (step == Run);

endmodule
