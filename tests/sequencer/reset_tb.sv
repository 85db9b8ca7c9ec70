`timescale 1ns/1ps

// FROM_TIME_ZERO 0: rst_n starts unknown and is driven low at 1 ns, with every
// other input unknown. FROM_TIME_ZERO 1: rst_n is low from time zero by its
// declaration, as a testbench or a power-on reset holds it, so reset has no
// edge once the simulation runs.
module reset_tb #(
    parameter int SOFT_CYCLES = 2,
    parameter int MAIN_CYCLES = 1,
    parameter bit FROM_TIME_ZERO = 1'b0
);

    localparam real PERIOD_NS = 10.0;
    localparam int  WAKE_EDGES = SOFT_CYCLES + MAIN_CYCLES + 1;
    localparam int  OUTPUTS = 22;

    logic        clk = 1'b0;
    logic        ce;
    logic        we;
    logic [3:0]  addr;
    logic [15:0] din;
    logic        sleep;
    logic        rst_n = FROM_TIME_ZERO ? 1'b0 : 1'bx;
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

    always begin
        #(PERIOD_NS / 2.0) clk = 1'b1;
        #(PERIOD_NS / 2.0) clk = 1'b0;
    end

    // unknown outputs, each counted once
    int    cycle = 0;
    bit    sampling = 1'b0;
    bit    unknown [0:OUTPUTS-1];
    string phase_name = "";

    always @(posedge clk) cycle++;

    task automatic note(input int index, input string name, input logic value);
        if ($isunknown(value) && !unknown[index]) begin
            unknown[index] = 1'b1;
            $display("unknown: %s is %b in %s, cycle %0d", name, value, phase_name, cycle);
        end
    endtask

    task automatic sample(input bit clk_low);
        note(0, "soft_n", dut.u_sequencer.soft_n);
        note(1, "main_n", dut.u_sequencer.main_n);
        note(2, "iso", dut.u_sequencer.iso);
        note(3, "sequencer ready", dut.u_sequencer.ready);
        if (clk_low) note(4, "clk_gated", dut.u_sequencer.clk_gated);
        note(5, "ready", ready);
        for (int bit_index = 0; bit_index < 16; bit_index++) begin
            note(6 + bit_index, $sformatf("dout[%0d]", bit_index), dout[bit_index]);
        end
    endtask

    always @(posedge clk) begin
        #2.5;
        if (sampling) sample(1'b0);
        #5.0;
        if (sampling) sample(1'b1);
    end

    // inputs toggling at their own times, through both phases of clk
    task automatic toggle(input int cycles);
        repeat (cycles * 4) begin
            #(PERIOD_NS / 4.0 + 0.3);
            sleep = $urandom;
            ce = $urandom;
            we = $urandom;
            addr = $urandom;
            din = $urandom;
        end
    endtask

    initial begin
        for (int index = 0; index < OUTPUTS; index++) unknown[index] = 1'b0;

        if (FROM_TIME_ZERO) begin
            // reset low from time zero, released at a falling edge into run
            phase_name = "reset low from time zero";
            {sleep, ce, we, addr, din} = '0;
            sampling = 1'b1;
            repeat (3) @(posedge clk);
            @(negedge clk);
            rst_n = 1'b1;
            phase_name = "wake after reset from time zero";
            repeat (WAKE_EDGES + 2) @(posedge clk);

            // a write and a read of the word written, changing between edges;
            // random inputs would read unwritten words and misuse ready, whose
            // dout the model makes X by design
            phase_name = "write and read after reset from time zero";
            #1;
            {ce, we, addr, din} = {1'b1, 1'b1, 4'd5, 16'ha5c3};
            @(posedge clk);
            #1;
            we = 1'b0;
            @(posedge clk);
            #1;
            ce = 1'b0;
            repeat (2) @(posedge clk);
            #9.5;
            if (dout !== 16'ha5c3) $display("dout is %h after the read, expected a5c3", dout);
            finish_count();
        end

        // reset with every other input unknown
        phase_name = "reset with inputs unknown";
        #1;
        rst_n = 1'b0;
        sampling = 1'b1;
        repeat (4) @(posedge clk);

        phase_name = "reset with inputs toggling";
        toggle(4);

        // release into sleep, then wake
        phase_name = "asleep after reset";
        @(posedge clk);
        #1;
        sleep = 1'b1;
        ce = 1'b0;
        we = 1'b0;
        addr = '0;
        din = '0;
        #2;
        rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #1;
        phase_name = "wake after reset";
        sleep = 1'b0;
        repeat (WAKE_EDGES + 2) @(posedge clk);

        // reset from run, inputs unknown again
        phase_name = "reset from run with inputs unknown";
        #1;
        {sleep, ce, we, addr, din} = 'x;
        #2;
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        phase_name = "reset from run with inputs toggling";
        toggle(3);
        @(posedge clk);
        #9.5;

        finish_count();
    end

    task automatic finish_count();
        int count = 0;
        for (int index = 0; index < OUTPUTS; index++) count += unknown[index];
        $display("unknown_outputs = %0d", count);
        $finish(0);
    endtask

endmodule
