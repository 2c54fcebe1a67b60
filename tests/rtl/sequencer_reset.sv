`timescale 1ns / 1ps

module sequencer_reset;

    localparam real HALF_CYCLE_NS = 100.0;

    logic CLK = 1'b0;
    logic RST_N = 1'b0;
    logic RD = 1'bx;
    logic WR = 1'bx;
    logic DONE = 1'bx;
    logic PRE, WLE, SAE, WE, FIRE, OPEN;

    sequencer dut (
        .CLK  (CLK),
        .RST_N(RST_N),
        .RD   (RD),
        .WR   (WR),
        .DONE (DONE),
        .PRE  (PRE),
        .WLE  (WLE),
        .SAE  (SAE),
        .WE   (WE),
        .FIRE (FIRE),
        .OPEN (OPEN)
    );

    int unknowns = 0;
    int samples = 0;

    task automatic count_unknowns();
        logic [5:0] outputs = {PRE, WLE, SAE, WE, FIRE, OPEN};
        samples++;
        for (int i = 0; i < 6; i++)
            if ($isunknown(outputs[i])) begin
                unknowns++;
                if (unknowns <= 10)
                    $display("unknown output at %0.1f ns: PRE WLE SAE WE FIRE OPEN = %b", $realtime, outputs);
            end
    endtask

    task automatic half_cycle(logic rd, logic wr, logic done);
        #5 RD = rd;
        WR = wr;
        #5 count_unknowns();
        #30 DONE = done;
        #5 count_unknowns();
        #(HALF_CYCLE_NS - 45) CLK = !CLK;
        #1 count_unknowns();
    endtask

    // X is legal on every input but CLK while RST_N is low, and on DONE while no access runs.
    // OPEN follows CLK by design, so CLK stays known throughout.
    initial begin
        #1 count_unknowns();

        // HELD IN RESET
        half_cycle(1'bx, 1'bx, 1'bx);
        half_cycle(1'bx, 1'bx, 1'b1);
        half_cycle(1'b1, 1'bx, 1'bx);
        half_cycle(1'bx, 1'b1, 1'b0);
        half_cycle(1'bx, 1'bx, 1'bx);
        half_cycle(1'b0, 1'b0, 1'bx);

        // RELEASED WHILE CLK IS LOW
        #10 RST_N = 1'b1;
        #1 count_unknowns();
        half_cycle(1'b0, 1'b0, 1'bx);
        half_cycle(1'b0, 1'b0, 1'bx);
        half_cycle(1'b1, 1'b0, 1'b0);
        half_cycle(1'b0, 1'b0, 1'b1);
        half_cycle(1'b0, 1'b1, 1'b0);
        half_cycle(1'b0, 1'b0, 1'b1);
        half_cycle(1'b0, 1'b0, 1'bx);
        half_cycle(1'b0, 1'b0, 1'bx);

        $display("samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
