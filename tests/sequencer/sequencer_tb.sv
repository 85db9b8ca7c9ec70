`timescale 1ns/1ps

module sequencer_tb #(
    parameter int SOFT_CYCLES = 2,
    parameter int MAIN_CYCLES = 1
);

    localparam real PERIOD_NS = 10.0;
    localparam int  WAKE_EDGES = SOFT_CYCLES + MAIN_CYCLES + 1;
    localparam real RAIL_NS = 2.0;

    logic        clk = 1'b0;
    logic        ce = 1'b0;
    logic        we = 1'b0;
    logic [3:0]  addr = '0;
    logic [15:0] din = '0;
    logic        sleep = 1'b0;
    logic        rst_n;
    logic        ready;
    logic [15:0] dout;

    kouretainram_model #(
        .SOFT_CYCLES(SOFT_CYCLES),
        .MAIN_CYCLES(MAIN_CYCLES)
    ) dut (
        .clk  (clk),
        .ce   (ce),
        .we   (we),
        .addr (addr),
        .din  (din),
        .dout (dout),
        .sleep(sleep),
        .rst_n(rst_n),
        .ready(ready)
    );

    wire soft_n = dut.u_sequencer.soft_n;
    wire main_n = dut.u_sequencer.main_n;
    wire iso = dut.u_sequencer.iso;
    wire clk_gated = dut.u_sequencer.clk_gated;
    wire clk_held = dut.u_sequencer.u_core.clk_held;
    wire dormant = dut.u_sequencer.dormant;
    wire core_rst_n = dut.u_sequencer.core_rst_n;

    always begin
        #(PERIOD_NS / 2.0) clk = 1'b1;
        #(PERIOD_NS / 2.0) clk = 1'b0;
    end

    // failure log
    int    cycle = 0;
    int    failures = 0;
    string case_name = "power-up reset";

    // cases that the design is known to miss are counted apart
    int    known_misses = 0;
    bit    known_miss_case = 1'b0;

    task automatic fail(input string what);
        if (known_miss_case) known_misses++;
        else failures++;
        $display("%s: %s, cycle %0d: %s", known_miss_case ? "known miss" : "failed", case_name, cycle, what);
    endtask

    task automatic compare(input string name, input logic actual, input logic expected);
        if (actual !== expected) fail($sformatf("%s is %b, expected %b", name, actual, expected));
    endtask

    // core rail
    // While the header is off the core's state, its clock hold latch, the
    // clock gate's latch and the flops' view of their reset are forced to X,
    // and the outputs that the shell reads as levels, awake and asleep, sit at
    // 0 V as an unpowered core's outputs do. RAIL_NS after the header turns on
    // they are released. A reset still held then gives a reset edge, and one
    // released early leaves the core X.
    bit core_powered = 1'b0;
    bit core_settled = 1'b0;
    int rail_changes = 0;

    task automatic power_down();
        core_powered = 1'b0;
        core_settled = 1'b0;
        force dut.u_sequencer.u_core.state = 'x;
        force dut.u_sequencer.u_core.reset = 1'bx;
        force dut.u_sequencer.u_core.hold = 1'bx;
        force dut.u_sequencer.u_core.hold_n = 1'bx;
        force dut.u_sequencer.u_core.u_clock_gate.int_fwire_int_GATE = 1'bx;
        force dut.u_sequencer.u_core.awake = 1'b0;
        force dut.u_sequencer.u_core.asleep = 1'b0;
    endtask

    // The clock gate's latch and the state flops keep their last values behind
    // the forces, so their timing-check notifiers are toggled while reset is
    // still forced X: that leaves the latch X unless it is open and the flops X
    // until a reset still held reaches them.
    task automatic power_up();
        release dut.u_sequencer.u_core.state;
        release dut.u_sequencer.u_core.hold;
        release dut.u_sequencer.u_core.hold_n;
        release dut.u_sequencer.u_core.u_clock_gate.int_fwire_int_GATE;
        dut.u_sequencer.u_core.u_clock_gate.notifier = dut.u_sequencer.u_core.u_clock_gate.notifier !== 1'b1;
        dut.u_sequencer.u_core.u_state_0.notifier = dut.u_sequencer.u_core.u_state_0.notifier !== 1'b1;
        dut.u_sequencer.u_core.u_state_1.notifier = dut.u_sequencer.u_core.u_state_1.notifier !== 1'b1;
        dut.u_sequencer.u_core.u_state_2.notifier = dut.u_sequencer.u_core.u_state_2.notifier !== 1'b1;
        release dut.u_sequencer.u_core.reset;
        release dut.u_sequencer.u_core.awake;
        release dut.u_sequencer.u_core.asleep;
        core_powered = 1'b1;
    endtask

    task automatic rail_up(input int change);
        #(RAIL_NS);
        if (change == rail_changes) power_up();
    endtask

    initial power_down();

    always @(dormant) begin
        rail_changes++;
        if (dormant !== 1'b0) begin
            if (core_powered) power_down();
        end else begin
            fork
                rail_up(rail_changes);
            join_none
        end
    end

    // the clock hold latch comes up unknown and is set in the next low phase
    always @(negedge clk) begin
        if (core_powered) core_settled = 1'b1;
    end

    always @(posedge core_rst_n) begin
        if (!core_powered) fail("core reset released before the core's rail is up");
    end

    // forced outputs, sampled between the stimulus times
    initial begin
        #0.25;
        forever begin
            if (core_rst_n !== 1'b1 && {soft_n, main_n, iso, ready, clk_gated} !== 5'b11100) begin
                fail($sformatf("outputs %b with the core held, expected 11100", {soft_n, main_n, iso, ready, clk_gated}));
            end
            #0.5;
        end
    end

    // expected macro
    // Every edge that passes the clock gate moves one step, and only asleep
    // and run wait on sleep.
    typedef enum int {ASLEEP, SOFT, MAIN, RUN, DRAIN, ISOLATE} phase_t;

    phase_t      phase = ASLEEP;
    int          steps = 0;
    logic        gated_expected = 1'b0;
    logic [15:0] memory [0:15];
    logic [15:0] word = '0;
    logic        misused = 1'b0;

    function automatic logic [3:0] outputs_of(input phase_t state);
        case (state)
            ASLEEP:  return 4'b1110;
            SOFT:    return 4'b0110;
            MAIN:    return 4'b0010;
            RUN:     return 4'b0001;
            DRAIN:   return 4'b0000;
            default: return 4'b0010;
        endcase
    endfunction

    always @(posedge clk) begin
        logic [3:0] levels;

        cycle++;

        if (rst_n === 1'b1 && ce === 1'b1) begin
            if (phase != RUN) begin
                misused = 1'b1;
            end else if (we === 1'b1) begin
                memory[addr] = din;
            end else begin
                word = memory[addr];
                misused = 1'b0;
            end
        end

        // the wake's first step waits for the core's rail: a rail that is not up
        // at this edge leaves the step to a later one
        gated_expected = rst_n === 1'b1 && !(phase == ASLEEP && (sleep === 1'b1 || !core_powered));
        if (gated_expected) begin
            case (phase)
                ASLEEP: begin
                    phase = SOFT;
                    steps = 1;
                end
                SOFT: begin
                    if (steps < SOFT_CYCLES) begin
                        steps++;
                    end else begin
                        phase = MAIN;
                        steps = 1;
                    end
                end
                MAIN: begin
                    if (steps < MAIN_CYCLES) steps++;
                    else phase = RUN;
                end
                RUN: if (sleep === 1'b1) phase = DRAIN;
                DRAIN: phase = ISOLATE;
                ISOLATE: phase = ASLEEP;
            endcase
        end

        levels = outputs_of(phase);
        if (levels[1]) word = '0;
    end

    always @(negedge rst_n) begin
        phase = ASLEEP;
        word = '0;
        misused = 1'b0;
    end

    // checks in each cycle
    int gated_edges = 0;

    always @(posedge clk_gated) gated_edges++;

    always @(posedge clk) begin
        logic [3:0] expected;

        #4.5;
        expected = outputs_of(phase);
        compare("soft_n", soft_n, expected[3]);
        compare("main_n", main_n, expected[2]);
        compare("iso", iso, expected[1]);
        compare("ready", ready, expected[0]);
        // rst_n forces clk_gated low at once, and the core's own pulse runs on
        compare("clk_gated with clk high", clk_gated, gated_expected && rst_n === 1'b1);
        if (core_settled) compare("clk_held with clk high", clk_held, gated_expected);

        #4.0;
        compare("clk_gated with clk low", clk_gated, 1'b0);
        compare("dormant", dormant, phase == ASLEEP && sleep === 1'b1);
        if (dormant === 1'b1 && core_powered) fail("core powered while dormant");

        #1.0;
        if (gated_edges != gated_expected) fail($sformatf("%0d clk_gated edges, expected %0d", gated_edges, gated_expected));
        gated_edges = 0;
        if (misused && dout !== 16'hxxxx) begin
            fail($sformatf("dout is %h after misuse, expected all X", dout));
        end else if (!misused && dout !== word) begin
            fail($sformatf("dout is %h, expected %h", dout, word));
        end
    end

    // stimulus, launched 1 ns after each edge
    task automatic operate(input logic enable, input logic write, input logic [3:0] target, input logic [15:0] data);
        ce = enable;
        we = write;
        addr = target;
        din = data;
        @(posedge clk);
        #1;
    endtask

    task automatic idle(input int count);
        repeat (count) operate(1'b0, 1'b0, addr, din);
    endtask

    task automatic write_word(input logic [3:0] target, input logic [15:0] data);
        operate(1'b1, 1'b1, target, data);
    endtask

    task automatic read_word(input logic [3:0] target);
        operate(1'b1, 1'b0, target, din);
    endtask

    task automatic enter_sleep();
        sleep = 1'b1;
        idle(3);
    endtask

    task automatic wake();
        sleep = 1'b0;
        idle(WAKE_EDGES);
    endtask

    // Asserts rst_n in one phase of clk and releases it in the other, then
    // waits out the wake that follows with sleep low.
    task automatic pulse_reset(input bit in_low_phase);
        #(in_low_phase ? 6.0 : 2.0);
        rst_n = 1'b0;
        sleep = 1'b0;
        repeat (2) @(posedge clk);
        #(in_low_phase ? 1.0 : 7.0);
        rst_n = 1'b1;
        @(posedge clk);
        #1;
        idle(WAKE_EDGES - 1);
    endtask

    initial begin
        int edges;

        rst_n <= 1'b0;
        @(posedge clk);
        #1;

        idle(2);
        rst_n = 1'b1;
        case_name = "wake from reset";
        idle(WAKE_EDGES);

        case_name = "checkerboard";
        for (int target = 0; target < 16; target++) write_word(4'(target), target % 2 == 0 ? 16'hAAAA : 16'h5555);
        for (int target = 0; target < 16; target++) read_word(4'(target));
        case_name = "inverse checkerboard";
        for (int target = 0; target < 16; target++) write_word(4'(target), target % 2 == 0 ? 16'h5555 : 16'hAAAA);
        for (int target = 0; target < 16; target++) read_word(4'(target));

        case_name = "write and read";
        write_word(4'd0, 16'h1234);
        write_word(4'd1, 16'hABCD);
        write_word(4'd2, 16'h0F0F);
        write_word(4'd3, 16'hF0F0);
        read_word(4'd2);
        write_word(4'd4, 16'hFFFF);
        idle(1);
        read_word(4'd0);
        read_word(4'd4);

        case_name = "read at the sleep edge";
        sleep = 1'b1;
        read_word(4'd1);
        case_name = "sleep entry";
        idle(4);
        if (dormant !== 1'b1 || core_powered || core_rst_n !== 1'b0) fail("core not dormant after sleep entry");

        case_name = "read during sleep";
        read_word(4'd3);
        idle(1);
        case_name = "write during sleep";
        write_word(4'd2, 16'hDEAD);
        idle(1);

        case_name = "read before ready";
        sleep = 1'b0;
        read_word(4'd0);
        idle(WAKE_EDGES - 1);

        case_name = "data kept through sleep";
        for (int target = 0; target < 5; target++) read_word(4'(target));

        case_name = "write at the sleep edge";
        sleep = 1'b1;
        write_word(4'd5, 16'hC3A5);
        idle(4);

        // Sleep falls as late as the core's rail allows, RAIL_NS and a
        // margin before clk falls, and the next edge starts the wake.
        case_name = "wake with sleep falling late in the high phase";
        #1.5;
        sleep = 1'b0;
        @(posedge clk);
        #1;
        idle(WAKE_EDGES - 1);
        read_word(4'd5);
        read_word(4'd1);

        for (int step = 1; step < WAKE_EDGES; step++) begin
            case_name = $sformatf("sleep request at wake step %0d", step);
            enter_sleep();
            idle(1);
            sleep = 1'b0;
            idle(step);
            sleep = 1'b1;
            idle(WAKE_EDGES - step + 4);
            wake();
            read_word(4'd3);
        end

        for (int held = 1; held <= 3; held++) begin
            case_name = $sformatf("wake request %0d edges into entry", held);
            sleep = 1'b1;
            idle(held);
            sleep = 1'b0;
            idle(3 - held + WAKE_EDGES);
            read_word(4'd0);
        end

        case_name = "wake from dormant";
        enter_sleep();
        idle(1);
        sleep = 1'b0;
        for (edges = 1; edges <= WAKE_EDGES + 1; edges++) begin
            idle(1);
            if (ready === 1'b1) break;
        end
        if (edges != WAKE_EDGES) fail($sformatf("ready after %0d edges, expected %0d", edges, WAKE_EDGES));

        case_name = "reset during sleep";
        enter_sleep();
        idle(1);
        #1;
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #1;
        rst_n = 1'b1;
        idle(2);
        wake();

        case_name = "reset during the core's rail-up";
        enter_sleep();
        idle(1);
        sleep = 1'b0;
        #1;
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #7;
        rst_n = 1'b1;
        @(posedge clk);
        #1;
        idle(WAKE_EDGES - 1);

        case_name = "reset in run";
        pulse_reset(1'b0);
        case_name = "reset in drain";
        sleep = 1'b1;
        idle(1);
        pulse_reset(1'b1);
        case_name = "reset in isolate";
        sleep = 1'b1;
        idle(2);
        pulse_reset(1'b0);
        case_name = "reset in asleep";
        enter_sleep();
        pulse_reset(1'b1);
        for (int step = 1; step < WAKE_EDGES; step++) begin
            case_name = $sformatf("reset at wake step %0d", step);
            enter_sleep();
            sleep = 1'b0;
            idle(step);
            pulse_reset(step % 2 == 0);
        end

        case_name = "reset held with sleep high";
        #2;
        rst_n = 1'b0;
        sleep = 1'b1;
        repeat (2) @(posedge clk);
        #1;
        rst_n = 1'b1;
        idle(3);
        wake();

        case_name = "data kept through reset";
        for (int target = 0; target < 6; target++) read_word(4'(target));
        idle(2);

        // sleep falling, or pulsing low, in the low phase of clk: the release
        // waits for the core's rail
        case_name = "wake with sleep falling in the low phase";
        enter_sleep();
        idle(2);
        #6;
        sleep = 1'b0;
        @(posedge clk);
        #1;
        idle(WAKE_EDGES);
        read_word(4'd5);
        read_word(4'd1);

        // The pulse ends before the bench's rail is up and, in the second case,
        // after it. Neither ends RAIL_NS after it began, since the rail model and
        // the stimulus would then change at one instant, which a zero-delay
        // simulation leaves unordered.
        for (int late = 0; late < 2; late++) begin
            case_name = $sformatf("sleep pulsing low in the low phase while asleep, %s the rail is up",
                                  late ? "ending after" : "ending before");
            enter_sleep();
            #6;
            sleep = 1'b0;
            #(late ? RAIL_NS + 0.5 : RAIL_NS - 0.5);
            sleep = 1'b1;
            @(posedge clk);
            #1;
            idle(2);
            wake();
            read_word(4'd1);
        end

        // sleep falling and rising at eight phases of the period, half an eighth
        // off each eighth so that no change meets an edge of clk
        for (int eighth = 0; eighth < 8; eighth++) begin
            case_name = $sformatf("wake with sleep falling %0d.5 eighths after the edge", eighth);
            enter_sleep();
            idle(1);
            @(posedge clk);
            #((eighth + 0.5) * PERIOD_NS / 8.0);
            sleep = 1'b0;
            @(posedge clk);
            #1;
            idle(WAKE_EDGES);
            read_word(4'd5);
            case_name = $sformatf("sleep rising %0d.5 eighths after the edge", eighth);
            @(posedge clk);
            #((eighth + 0.5) * PERIOD_NS / 8.0);
            sleep = 1'b1;
            @(posedge clk);
            #1;
            idle(4);
            if (dormant !== 1'b1 || core_powered || core_rst_n !== 1'b0) fail("core not dormant after sleep entry");
            wake();
            read_word(4'd1);
        end

        $display("known_misses = %0d", known_misses);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
