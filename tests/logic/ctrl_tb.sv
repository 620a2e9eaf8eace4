// ctrl self-checking testbench

`timescale 1ns / 1ps

module ctrl_tb;

    localparam int Cycles = 4000;
    localparam real Half = 50.0;

    logic       clk = 1'b0;
    logic       reset_n = 1'b0;
    logic       above = 1'b0;
    logic [1:0] test = 2'b00;
    wire        gclk, en_a, en_b, mux_en, cmp;

    int failures = 0;
    int unknown_outputs = 0;
    int pulses = 0;
    int seed = 20240611;

    logic sample_model = 1'b0;
    logic gate_model = 1'b0;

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

    // Run the clock
    always #(Half) clk = ~clk;

    // Track the reference model
    always @(negedge clk or negedge reset_n) begin
        if (!reset_n)
            sample_model <= 1'b0;
        else
            sample_model <= above;
    end

    always @(posedge clk)
        gate_model <= reset_n && !sample_model && (test != 2'b01);

    // Compare one output against its expected value
    task automatic expect_bit(input string name, input logic actual, input logic expected);
        if (actual !== expected) begin
            failures++;
            if (failures <= 20)
                $display("FAIL %0t %s = %b, expected %b", $time, name, actual, expected);
        end
    endtask

    // Count unknown outputs
    task automatic count_unknown();
        if ((^{gclk, en_a, en_b, mux_en, cmp}) === 1'bx) begin
            unknown_outputs++;
            if (unknown_outputs <= 20)
                $display("UNKNOWN %0t gclk %b en_a %b en_b %b mux_en %b cmp %b",
                         $time, gclk, en_a, en_b, mux_en, cmp);
        end
    endtask

    // Check the decoder and CMP
    task automatic check_static();
        expect_bit("en_a", en_a, test != 2'b11);
        expect_bit("en_b", en_b, test != 2'b10);
        expect_bit("mux_en", mux_en, test == 2'b01);
        expect_bit("cmp", cmp, sample_model);
    endtask

    // Check each phase of every cycle
    always @(posedge clk) begin
        #5;
        if ($time > 60) begin
            count_unknown();
            expect_bit("gclk high phase", gclk, gate_model);
            check_static();
            if (gclk === 1'b1)
                pulses++;
        end
    end

    always @(negedge clk) begin
        #5;
        if ($time > 60) begin
            count_unknown();
            expect_bit("gclk low phase", gclk, 1'b0);
            check_static();
        end
    end

    // Drive the inputs from a fixed seed
    initial begin
        int choice;

        // Hold reset for ten cycles with the comparator below the trip
        repeat (10) @(posedge clk);
        if (gclk !== 1'b0 || cmp !== 1'b0) begin
            failures++;
            $display("FAIL reset leaves gclk %b cmp %b", gclk, cmp);
        end

        // Release reset in a low phase
        @(negedge clk);
        #20 reset_n = 1'b1;

        // Stimulate at random, clear of the sampling edge
        repeat (Cycles) begin
            @(posedge clk);
            #(10 + $unsigned($random(seed)) % 30);
            choice = $unsigned($random(seed)) % 100;
            if (choice < 30)
                above = ~above;
            if (choice >= 90 && choice < 93)
                reset_n = 1'b0;
            @(negedge clk);
            #(10 + $unsigned($random(seed)) % 30);
            choice = $unsigned($random(seed)) % 100;
            if (choice < 20)
                above = ~above;
            if (choice >= 90 && choice < 94)
                test = 2'($unsigned($random(seed)));
            if (!reset_n && choice >= 50)
                reset_n = 1'b1;
        end

        // Report
        $display("pulses = %0d", pulses);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
