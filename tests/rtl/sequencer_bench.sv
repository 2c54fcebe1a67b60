`timescale 1ns / 1ps

module sequencer_bench;

    localparam real TICK_NS = 0.5;
    localparam int CYCLE_TICKS = 400;  // 200 ns, 5 MHz
    localparam int FALL_TICK = 200;
    localparam int STROBE_TICK = 1;    // strobes move 0.5 ns after the rising edge
    localparam int RANDOM_CYCLES = 4000;
    localparam int REPORTED_FAILURES = 20;

    logic CLK = 1'b0;
    logic RST_N = 1'b0;
    logic RD = 1'b0;
    logic WR = 1'b0;
    logic DONE = 1'b0;
    logic PRE, WLE, SAE, WE, FIRE, OPEN;
    integer seed = 20261;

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

    // REFERENCE MODEL
    // The access is decided by the strobes at the rising edge and lasts until the falling edge,
    // unless reset ends it. DONE releases the wordline, raises SAE on a read and leaves WE on a write.
    logic taken_access = 1'b0;
    logic taken_write = 1'b0;
    logic done_seen = 1'b0;
    logic accessing;
    logic expected_pre, expected_wle, expected_sae, expected_we, expected_fire, expected_open;

    task automatic model_rising_edge();
        taken_access = RST_N && (RD || WR);
        taken_write = RST_N && WR && !RD;
        done_seen = 1'b0;
    endtask

    task automatic model_reset();
        taken_access = 1'b0;
        taken_write = 1'b0;
    endtask

    task automatic model_outputs();
        accessing = CLK && taken_access;
        if (accessing && DONE)
            done_seen = 1'b1;
        expected_fire = accessing;
        expected_wle = accessing && !done_seen;
        expected_sae = accessing && !taken_write && done_seen;
        expected_we = accessing && taken_write;
        expected_pre = !accessing;
        expected_open = !CLK && !accessing;
    endtask

    // CHECKS
    int failures = 0;
    int checks = 0;

    task automatic compare(string name, logic actual, logic expected);
        checks++;
        if (actual !== expected) begin
            failures++;
            if (failures <= REPORTED_FAILURES)
                $display("mismatch at %0.1f ns: %s is %b, expected %b (CLK %b RST_N %b RD %b WR %b DONE %b)",
                         $realtime, name, actual, expected, CLK, RST_N, RD, WR, DONE);
        end
    endtask

    task automatic check_outputs();
        model_outputs();
        compare("PRE", PRE, expected_pre);
        compare("WLE", WLE, expected_wle);
        compare("SAE", SAE, expected_sae);
        compare("WE", WE, expected_we);
        compare("FIRE", FIRE, expected_fire);
        compare("OPEN", OPEN, expected_open);
    endtask

    // CYCLE PLAN
    // Each cycle is a list of ticks at which the bench moves DONE, RST_N or the next strobes. A
    // tick of -1 never comes. Reset release may fall in a later cycle, so it is kept as an
    // absolute tick.
    int done_rise;
    int done_fall;
    int reset_fall;
    int reset_hold;
    longint reset_release = -1;
    logic next_rd, next_wr;
    longint now_tick = 0;

    task automatic plan_idle(logic rd, logic wr);
        next_rd = rd;
        next_wr = wr;
        done_rise = -1;
        done_fall = -1;
        reset_fall = -1;
        reset_hold = 0;
    endtask

    task automatic run_cycle();
        for (int tick = 0; tick < CYCLE_TICKS; tick++) begin
            bit moved = 0;

            if (tick == 0) begin
                CLK = 1'b1;
                model_rising_edge();
                moved = 1;
            end
            if (tick == FALL_TICK) begin
                CLK = 1'b0;
                moved = 1;
            end
            if (tick == STROBE_TICK) begin
                RD = next_rd;
                WR = next_wr;
                moved = 1;
            end
            if (tick == done_rise) begin
                DONE = 1'b1;
                moved = 1;
            end
            if (tick == done_fall) begin
                DONE = 1'b0;
                moved = 1;
            end
            if (tick == reset_fall) begin
                RST_N = 1'b0;
                model_reset();
                reset_release = now_tick + reset_hold;
                moved = 1;
            end
            if (now_tick == reset_release) begin
                RST_N = 1'b1;
                reset_release = -1;
                moved = 1;
            end

            #(TICK_NS / 4);
            if (moved)
                check_outputs();
            #(TICK_NS * 3 / 4);
            now_tick++;
        end
    endtask

    // RANDOM CYCLES
    function automatic int pick(int low, int high);
        return low + $unsigned($random(seed)) % (high - low + 1);
    endfunction

    // DONE comes early, in the middle, after the falling edge or never. It falls once precharge
    // has restored the replica bitline, always before the next rising edge.
    task automatic plan_done(bit access);
        int kind = pick(0, 9);
        done_rise = -1;
        done_fall = -1;
        if (!access) begin
            if (kind == 0) begin
                done_rise = pick(2, 380);
                done_fall = pick(done_rise + 1, 395);
            end
        end else if (kind <= 1) begin
            done_rise = pick(2, 10);
        end else if (kind <= 6) begin
            done_rise = pick(11, 199);
        end else if (kind <= 8) begin
            done_rise = pick(201, 360);
        end
        if (access && done_rise >= 0)
            done_fall = pick(done_rise > FALL_TICK ? done_rise + 1 : FALL_TICK + 2, 395);
    endtask

    task automatic plan_random();
        int strobes = pick(0, 3);
        next_rd = strobes[0];
        next_wr = strobes[1];
        plan_done(RD || WR);
        reset_fall = -1;
        if (reset_release < 0 && pick(0, 39) == 0) begin
            reset_fall = pick(2, CYCLE_TICKS - 2);
            if (reset_fall == FALL_TICK)
                reset_fall++;
            reset_hold = pick(1, 2 * CYCLE_TICKS);
            if ((now_tick + reset_fall + reset_hold) % FALL_TICK == 0)
                reset_hold++;
        end
    endtask

    // DIRECTED CYCLES
    // The strobes set in one cycle are taken at the next rising edge.
    task automatic run_directed();
        plan_idle(1'b1, 1'b0);      // idle
        run_cycle();
        plan_idle(1'b0, 1'b1);      // read, DONE early
        done_rise = 4;
        done_fall = 220;
        run_cycle();
        plan_idle(1'b1, 1'b1);      // write, DONE in the middle
        done_rise = 60;
        done_fall = 210;
        run_cycle();
        plan_idle(1'b1, 1'b0);      // read with write, DONE just before the falling edge
        done_rise = 199;
        done_fall = 230;
        run_cycle();
        plan_idle(1'b0, 1'b1);      // read, DONE after the falling edge
        done_rise = 240;
        done_fall = 300;
        run_cycle();
        plan_idle(1'b0, 1'b0);      // write, no DONE
        run_cycle();
        plan_idle(1'b1, 1'b0);      // idle after a write
        run_cycle();
        plan_idle(1'b0, 1'b1);      // read, reset before DONE and released while CLK is high
        reset_fall = 30;
        reset_hold = 50;
        done_rise = 40;
        done_fall = 210;
        run_cycle();
        plan_idle(1'b1, 1'b0);      // write, reset after DONE and held past the next edge
        done_rise = 50;
        done_fall = 205;
        reset_fall = 80;
        reset_hold = CYCLE_TICKS;
        run_cycle();
        plan_idle(1'b1, 1'b0);      // read lost to reset
        done_rise = 40;
        done_fall = 210;
        run_cycle();
        plan_idle(1'b1, 1'b0);      // read, DONE held late into the low phase
        done_rise = 20;
        done_fall = 390;
        run_cycle();
        plan_idle(1'b0, 1'b0);      // read, DONE early
        done_rise = 2;
        done_fall = 202;
        run_cycle();
        plan_idle(1'b0, 1'b0);      // idle with a stray DONE
        done_rise = 100;
        done_fall = 250;
        run_cycle();
        plan_idle(1'b0, 1'b0);
        run_cycle();
    endtask

    initial begin
        void'($value$plusargs("seed=%d", seed));

        // Reset from the start, released in the low phase of the first cycle.
        #(TICK_NS / 4);
        check_outputs();
        reset_release = FALL_TICK + 20;
        plan_idle(1'b0, 1'b0);
        run_cycle();

        run_directed();
        for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
            plan_random();
            run_cycle();
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
