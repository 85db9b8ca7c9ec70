`timescale 1ns/1ps

module access_tb #(
    parameter real WORDLINE_NS          = 1.2,
    parameter real SENSE_NS             = 1.9,
    parameter real SPLIT_RATE_MV_PER_NS = 400.0,
    parameter real SPLIT_MIN_MV         = 35.0,
    parameter real RESOLVE_NS           = 0.25,
    parameter real RESOLVE_TAU_NS       = 0.05,
    parameter real SPLIT_REF_MV         = 100.0,
    parameter real DRIVER_NS            = 0.1,
    parameter real DRIVER_NS_PER_FF     = 0.004,
    parameter real LOAD_FF              = 12.0,
    parameter real VDD_MV               = 1200.0
);

    localparam real PERIOD_NS = 1000.0 / 150.0;
    localparam real LAUNCH_NS = 0.5;
    localparam real SAMPLE_BEFORE_NS = 0.15;
    localparam int  LAST_EDGE = 19;
    localparam int  CROSSINGS = 64;
    localparam logic [15:0] DATA = 16'h5A3C;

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
        .WORDLINE_NS         (WORDLINE_NS),
        .SENSE_NS            (SENSE_NS),
        .SPLIT_RATE_MV_PER_NS(SPLIT_RATE_MV_PER_NS),
        .SPLIT_MIN_MV        (SPLIT_MIN_MV),
        .RESOLVE_NS          (RESOLVE_NS),
        .RESOLVE_TAU_NS      (RESOLVE_TAU_NS),
        .SPLIT_REF_MV        (SPLIT_REF_MV),
        .DRIVER_NS           (DRIVER_NS),
        .DRIVER_NS_PER_FF    (DRIVER_NS_PER_FF),
        .LOAD_FF             (LOAD_FF),
        .VDD_MV              (VDD_MV)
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

    // clock, rising at every whole period
    real edge_ns [1:LAST_EDGE];

    initial begin
        for (int number = 1; number <= LAST_EDGE; number++) begin
            #(number * PERIOD_NS - $realtime);
            clk = 1'b1;
            edge_ns[number] = $realtime;
            #(PERIOD_NS / 2.0);
            clk = 1'b0;
        end
    end

    // inputs for each edge, launched after the edge before it
    task automatic apply(input int number);
        rst_n = number > 2;
        case (number)
            11: begin ce = 1'b1; we = 1'b1; addr = 4'd3; din = DATA; end
            12: begin ce = 1'b1; we = 1'b1; addr = 4'd12; din = ~DATA; end
            14, 16: begin ce = 1'b1; we = 1'b0; addr = 4'd3; end
            15, 17: begin ce = 1'b1; we = 1'b0; addr = 4'd12; end
            default: begin ce = 1'b0; we = 1'b0; end
        endcase
    endtask

    initial begin
        rst_n <= 1'b0;
        for (int number = 2; number <= LAST_EDGE; number++) begin
            #((number - 1) * PERIOD_NS + LAUNCH_NS - $realtime);
            apply(number);
        end
    end

    // dout crossings
    // A bit crosses when it takes the known level opposite to its last known
    // one. dout starts clamped low, as on the transistor deck.
    real crossing_ns [0:15][0:CROSSINGS-1];
    int  crossing_count [0:15];

    for (genvar bit_index = 0; bit_index < 16; bit_index++) begin : g_crossing
        logic level = 1'b0;

        always @(dout[bit_index]) begin
            if (!$isunknown(dout[bit_index]) && dout[bit_index] != level) begin
                level = dout[bit_index];
                if (crossing_count[bit_index] < CROSSINGS) begin
                    crossing_ns[bit_index][crossing_count[bit_index]] = $realtime;
                    crossing_count[bit_index]++;
                end
            end
        end
    end

    initial begin
        for (int bit_index = 0; bit_index < 16; bit_index++) crossing_count[bit_index] = 0;
    end

    // read errors and access
    function automatic logic [15:0] expected_word(input int number);
        return (number % 2 == 0) ? DATA : ~DATA;
    endfunction

    int  errors = 0;
    real access = 0.0;

    initial begin
        for (int number = 14; number <= 17; number++) begin
            #(number * PERIOD_NS + PERIOD_NS - SAMPLE_BEFORE_NS - $realtime);
            for (int bit_index = 0; bit_index < 16; bit_index++) begin
                logic [15:0] expected;
                expected = expected_word(number);
                if (dout[bit_index] !== expected[bit_index]) errors++;
            end
        end

        #(20.0 * PERIOD_NS - $realtime);

        // A missing crossing counts as 1 s, the value that the transistor deck
        // keeps when its measure fails.
        for (int number = 15; number <= 17; number++) begin
            real start;
            start = number * PERIOD_NS - PERIOD_NS / 4.0;
            for (int bit_index = 0; bit_index < 16; bit_index++) begin
                real delay;
                delay = 1.0e9;
                for (int index = crossing_count[bit_index] - 1; index >= 0; index--) begin
                    if (crossing_ns[bit_index][index] > start) begin
                        delay = crossing_ns[bit_index][index] - edge_ns[number];
                    end
                end
                if (delay > access) access = delay;
            end
        end

        $display("model_access_ns = %.3f", access);
        $display("model_errors = %0d", errors);
        $finish(0);
    end

endmodule
