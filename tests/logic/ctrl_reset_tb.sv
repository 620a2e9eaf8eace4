// ctrl reset test

`timescale 1ns / 1ps

module ctrl_reset_tb;

    localparam real Half = 50.0;
    localparam int  HeldCycles = 5;
    localparam int  RunCycles = 400;
    localparam int  Reported = 20;

    // Leave every input but CLK undriven at power-up
    logic       clk;
    logic       reset_n;
    logic       above;
    logic [1:0] test;
    wire        gclk, en_a, en_b, mux_en, cmp;

    int unknown_outputs = 0;
    int failures = 0;
    int samples = 0;
    int seed = 20240612;
    logic counting = 1'b0;

    ctrl dut (
        .clk     (clk),
        .reset_n (reset_n),
        .above   (above),
        .test    (test),
        .gclk    (gclk),
        .en_a    (en_a),
        .en_b    (en_b),
        .mux_en  (mux_en),
        .cmp     (cmp)
    );

    // Count unknown output bits
    task automatic count_unknown();
        int bits;
        bits = $countbits({gclk, en_a, en_b, mux_en, cmp}, 1'bx, 1'bz);
        samples++;
        if (bits != 0) begin
            unknown_outputs += bits;
            if (unknown_outputs <= Reported)
                $display("UNKNOWN %0.3f ns: gclk %b en_a %b en_b %b mux_en %b cmp %b",
                         $realtime, gclk, en_a, en_b, mux_en, cmp);
        end
    endtask

    always @(posedge clk) begin
        #5;
        if (counting)
            count_unknown();
    end

    always @(negedge clk) begin
        #5;
        if (counting)
            count_unknown();
    end

    initial begin
        int held;

        // Read the registers before any input is driven
        // The RTL and the gates both hold the sample in dut.sample and the
        // gate's latch in dut.clock_gate.m0.
        #0.5;
        $display("power-up: sample %b, clock gate latch %b", dut.sample, dut.clock_gate.m0);
        if (dut.sample !== 1'bx || dut.clock_gate.m0 !== 1'bx) begin
            failures++;
            $display("FAIL registers are known before reset, so the test proves nothing");
        end

        // Drive CLK low while ABOVE is still x
        // The RTL takes the step from x as a falling edge, which then loads x
        // and cannot clear the sample in place of reset.
        #0.5;
        clk = 1'b0;

        // Assert reset, then start the clock
        #1;
        reset_n = 1'b0;
        above = 1'b0;
        test = 2'b00;
        fork
            forever #(Half) clk = ~clk;
        join_none

        // Count while reset is held, from its first clock
        @(posedge clk);
        counting = 1'b1;
        repeat (HeldCycles) begin
            @(negedge clk);
            #5;
            if (gclk !== 1'b0 || cmp !== 1'b0) begin
                failures++;
                $display("FAIL %0.3f ns: reset leaves gclk %b cmp %b", $realtime, gclk, cmp);
            end
        end
        held = unknown_outputs;
        $display("reset held: %0d unknown outputs in %0d samples", held, samples);

        // Release in a low phase and run with random inputs
        samples = 0;
        #15 reset_n = 1'b1;
        repeat (RunCycles) begin
            @(posedge clk);
            #(10 + $unsigned($random(seed)) % 30);
            if ($unsigned($random(seed)) % 100 < 30)
                above = ~above;
            @(negedge clk);
            #(10 + $unsigned($random(seed)) % 30);
            if ($unsigned($random(seed)) % 100 < 5)
                test = 2'($unsigned($random(seed)));
        end
        $display("after release: %0d unknown outputs in %0d samples", unknown_outputs - held, samples);

        $display("tally unknown_outputs %0d", unknown_outputs);
        $display("tally failures %0d", failures);
        $finish;
    end

endmodule
