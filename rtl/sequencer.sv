// Access sequencer of the sonboost macro, on the logic rail VDDL.
module sequencer (
    input  logic CLK,
    input  logic RST_N,
    input  logic RD,
    input  logic WR,
    input  logic DONE,
    output logic PRE,
    output logic WLE,
    output logic SAE,
    output logic WE,
    output logic FIRE,
    output logic OPEN
);

    logic access_held;
    logic write_held;
    logic active;

    // STROBE CAPTURE
    // The strobes are held by latches that are open while CLK is low and close at the rising
    // edge. A rising-edge flop would still show the last cycle's access while CLK rises, and
    // active would pulse for one clock-to-output delay at the start of an idle cycle.
    always_latch begin
        if (!RST_N) begin
            access_held = 1'b0;
            write_held  = 1'b0;
        end else if (!CLK) begin
            access_held = RD | WR;
            write_held  = WR & !RD;
        end
    end

    // ACCESS CONTROLS
    assign active = access_held & CLK;
    assign FIRE   = active;
    assign WLE    = active & !DONE;
    assign WE     = active & write_held;
    assign SAE    = active & !write_held & DONE;

    // PRECHARGE AND LATCH RELEASE
    sequencer_release release_gate (
        .CLK  (CLK),
        .WLE  (WLE),
        .SAE  (SAE),
        .WE   (WE),
        .FIRE (FIRE),
        .PRE  (PRE),
        .OPEN (OPEN)
    );

endmodule

// PRE and OPEN are taken from the released controls themselves rather than from active, so
// that precharge and the input latches wait for the slowest of them. The module boundary
// keeps synthesis from folding PRE back into !active and OPEN into !CLK.
(* keep_hierarchy *)
module sequencer_release (
    input  logic CLK,
    input  logic WLE,
    input  logic SAE,
    input  logic WE,
    input  logic FIRE,
    output logic PRE,
    output logic OPEN
);

    assign PRE  = !(WLE | SAE | WE | FIRE);
    assign OPEN = !CLK & PRE;

endmodule
