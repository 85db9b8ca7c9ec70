`timescale 1ns/1ps

// The read path's defaults are the model bench's fit at tt (1.2 V, 27 C) on the
// extracted column with 10 fF on each dout (the document "Real-number model",
// section "Parameters").
module kouretainram_model #(
    parameter int  SOFT_CYCLES          = 2,
    parameter int  MAIN_CYCLES          = 1,
    parameter real WORDLINE_NS          = 1.41061,    // clk to wordline at half supply
    parameter real SENSE_NS             = 1.7211,     // clk to sae at half supply
    parameter real SPLIT_RATE_MV_PER_NS = 2888.18,    // bitline split growth
    parameter real SPLIT_MIN_MV         = 48.0,       // smallest split resolved
    parameter real RESOLVE_NS           = 0.414907,   // latch time at reference split
    parameter real RESOLVE_TAU_NS       = 0.0689898,  // latch time constant
    parameter real SPLIT_REF_MV         = 100.0,      // reference split
    parameter real DRIVER_NS            = 0.0833195,  // output driver, unloaded
    parameter real DRIVER_NS_PER_FF     = 0.00142075, // output driver load slope
    parameter real LOAD_FF              = 10.0,       // dout load
    parameter real VDD_MV               = 1200.0      // supply
) (
    input  logic        clk,
    input  logic        ce,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    output logic [15:0] dout,
    input  logic        sleep,
    input  logic        rst_n,
    output logic        ready
);

    // read path
    localparam real SPLIT_RAMP_MV = SPLIT_RATE_MV_PER_NS * (SENSE_NS - WORDLINE_NS);
    localparam real SPLIT_AT_SAE_MV = SPLIT_RAMP_MV < VDD_MV / 2.0 ? SPLIT_RAMP_MV : VDD_MV / 2.0;
    localparam bit  SENSED = SPLIT_AT_SAE_MV >= SPLIT_MIN_MV && SPLIT_AT_SAE_MV > 0.0;
    // An unresolved read gives X after the reference resolve time, so the
    // logarithm is never taken of a split at or below zero.
    localparam real LATCH_NS = RESOLVE_NS + RESOLVE_TAU_NS * $ln(SPLIT_REF_MV / (SENSED ? SPLIT_AT_SAE_MV : SPLIT_REF_MV));
    localparam real OUTPUT_NS = DRIVER_NS + DRIVER_NS_PER_FF * LOAD_FF;
    localparam real ACCESS_NS = SENSE_NS + LATCH_NS + OUTPUT_NS;

    real split_mv = SPLIT_AT_SAE_MV;
    real resolve_ns = LATCH_NS;
    real driver_ns = OUTPUT_NS;
    real access_ns = ACCESS_NS;

    // power sequencer
    logic soft_n;
    logic main_n;
    logic iso;
    logic clk_gated;

    sequencer #(
        .SOFT_CYCLES(SOFT_CYCLES),
        .MAIN_CYCLES(MAIN_CYCLES)
    ) u_sequencer (
        .clk      (clk),
        .rst_n    (rst_n),
        .sleep    (sleep),
        .soft_n   (soft_n),
        .main_n   (main_n),
        .iso      (iso),
        .ready    (ready),
        .clk_gated(clk_gated)
    );

    // array and sense latches
    logic [15:0] memory [0:15];
    logic [15:0] held;
    logic        unknown = 1'b0;

    assign dout = unknown ? 'x : (iso === 1'b0 ? held : (iso === 1'b1 ? '0 : 'x));

    // iso clears the latches as a level, so an iso that is high from time
    // zero, with no edge, clears them too
    always begin
        wait (iso === 1'b1);
        held = '0;
        wait (iso !== 1'b1);
    end

    task automatic deliver(input logic [15:0] word);
        #(ACCESS_NS);
        if (iso === 1'b0) begin
            held = SENSED ? word : 'x;
            unknown = 1'b0;
        end
    endtask

    // accepted operations
    // ready is read before the edge moves the sequencer, so ce counts only
    // where ready was already high, as in the control block.
    always @(posedge clk_gated) begin
        logic accept;
        accept = ce & ready;
        if (accept === 1'b1 && we === 1'b1) begin
            if ($isunknown(addr)) begin
                for (int word = 0; word < 16; word++) memory[word] = 'x;
            end else begin
                memory[addr] = din;
            end
        end else if (accept === 1'b1 && we === 1'b0) begin
            fork
                deliver($isunknown(addr) ? 'x : memory[addr]);
            join_none
        end else if (accept !== 1'b0) begin
            if (we !== 1'b0) begin
                for (int word = 0; word < 16; word++) begin
                    if ($isunknown(addr) || addr == word) memory[word] = 'x;
                end
            end
            fork
                deliver('x);
            join_none
        end
    end

    // misuse
    // The edge that samples sleep still has ready high and its access completes
    // (Drain keeps iso low for it), so only edges with ready low are misuse.
    always @(posedge clk) begin
        if (rst_n !== 1'b0 && ce !== 1'b0 && ready !== 1'b1) begin
            unknown = 1'b1;
        end
    end

    always @(negedge rst_n) begin
        unknown = 1'b0;
    end

endmodule
