// ctrl closed-loop testbench

`timescale 1ns / 1ps

module ctrl_tb;

    localparam real Half = 50.0;
    localparam real Tolerance = 0.001;
    localparam real Settle = 2.0;
    localparam real Trip = 4.97;
    localparam real MeanLow = 4.90;
    localparam real MeanHigh = 5.10;
    localparam int  Cycles = 4000;
    localparam int  Reported = 20;

    logic       clk = 1'b0;
    logic       reset_n = 1'b0;
    logic [1:0] test = 2'b00;
    logic       open_loop = 1'b0;
    logic       bench_above = 1'b0;
    wire        rail_above;
    wire        above = open_loop ? bench_above : rail_above;
    wire        gclk, en_a, en_b, mux_en, cmp;

    real load = 300.0e-6;
    real pad_voltage = 5.0;
    real vout;
    wire pad_forced = (test == 2'b01);

    int failures = 0;
    int pulses = 0;
    int seed = 20240611;
    logic checking = 1'b0;

    logic    sample_model = 1'b0;
    logic    gate_model = 1'b0;
    realtime sample_change = 0.0;
    realtime clock_rise = 0.0;
    realtime gclk_rise = 0.0;
    realtime width;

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

    rail_model rail (
        .gclk        (gclk),
        .en_a        (en_a),
        .en_b        (en_b),
        .load        (load),
        .pad_forced  (pad_forced),
        .pad_voltage (pad_voltage),
        .above       (rail_above),
        .vout        (vout)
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

    always @(sample_model)
        sample_change = $realtime;

    always @(posedge clk) begin
        clock_rise = $realtime;
        gate_model <= reset_n && !sample_model && (test != 2'b01);
    end

    // Count and report one failure
    task automatic fail(input string message);
        failures++;
        if (failures <= Reported)
            $display("FAIL %0.3f ns: %s", $realtime, message);
    endtask

    task automatic expect_bit(input string name, input logic actual, input logic expected);
        if (actual !== expected)
            fail($sformatf("%s = %b, expected %b", name, actual, expected));
    endtask

    // Check the decoder and CMP
    // The gate-level flip-flop has a unit delay, so CMP is compared only once
    // the reference sample has been steady for Settle.
    task automatic check_static();
        expect_bit("en_a", en_a, test != 2'b11);
        expect_bit("en_b", en_b, test != 2'b10);
        expect_bit("mux_en", mux_en, test == 2'b01);
        if ($realtime - sample_change >= Settle)
            expect_bit("cmp", cmp, sample_model);
    endtask

    // Check each phase of every cycle
    always @(posedge clk) begin
        #5;
        if (checking) begin
            expect_bit("gclk in the high phase", gclk, gate_model);
            check_static();
        end
    end

    always @(negedge clk) begin
        #5;
        if (checking) begin
            expect_bit("gclk in the low phase", gclk, 1'b0);
            check_static();
        end
    end

    // Check every GCLK pulse
    always @(posedge gclk) begin
        gclk_rise = $realtime;
        pulses++;
        if (checking) begin
            if (cmp !== 1'b0 || sample_model !== 1'b0)
                fail("pulse passed with the sample high");
            if (reset_n !== 1'b1)
                fail("pulse started in reset");
        end
    end

    // Check the width and the alignment at the fall
    // At the GCLK rise the CLK rise of the same instant may not be recorded yet.
    always @(negedge gclk)
        if (checking) begin
            width = $realtime - gclk_rise;
            if (width < Half - Tolerance || width > Half + Tolerance)
                fail($sformatf("GCLK pulse of %0.3f ns", width));
            else if (clk !== 1'b0 || gclk_rise < clock_rise - Tolerance || gclk_rise > clock_rise + Tolerance)
                fail("GCLK pulse away from the CLK pulse");
        end

    // Wait for an offset after the next CLK rise
    task automatic to_offset(input real offset);
        @(posedge clk);
        #(offset);
    endtask

    function automatic string mode_name(input logic [1:0] mode);
        case (mode)
            2'b00:   return "00 normal";
            2'b01:   return "01 trip test";
            2'b10:   return "10 branch A";
            default: return "11 branch B";
        endcase
    endfunction

    // Run whole cycles in one mode and check its pulses and packets
    // Segments start and end in a low phase, so every pulse has delivered
    // both of its packets.
    task automatic run_segment(input int cycles);
        int pulses_start, a_start, b_start, passed;
        pulses_start = pulses;
        a_start = rail.packets_a;
        b_start = rail.packets_b;
        repeat (cycles) to_offset(70.0);
        passed = pulses - pulses_start;
        if (test == 2'b01 && passed != 0)
            fail($sformatf("%0d pulses in the trip test", passed));
        if (rail.packets_a - a_start != (test != 2'b11 ? passed : 0))
            fail($sformatf("mode %s: %0d packets on A for %0d pulses",
                           mode_name(test), rail.packets_a - a_start, passed));
        if (rail.packets_b - b_start != (test != 2'b10 ? passed : 0))
            fail($sformatf("mode %s: %0d packets on B for %0d pulses",
                           mode_name(test), rail.packets_b - b_start, passed));
    endtask

    // Regulate in one mode and check the mean output
    task automatic regulate(input logic [1:0] mode, input real current);
        real sum, low, high, mean;
        int samples, pulses_start, failures_start;
        failures_start = failures;
        to_offset(70.0);
        test = mode;
        load = current;
        repeat (200) run_segment(1);
        sum = 0.0;
        samples = 0;
        low = vout;
        high = vout;
        pulses_start = pulses;
        repeat (600) begin
            repeat (100) begin
                #1;
                sum += vout;
                samples++;
                if (vout < low)
                    low = vout;
                if (vout > high)
                    high = vout;
            end
        end
        mean = sum / samples;
        if (mean < MeanLow || mean > MeanHigh)
            fail($sformatf("mode %s at %0.0f uA: mean VOUT %0.4f V", mode_name(mode), current * 1.0e6, mean));
        $display("regulation in mode %s at %0.0f uA: mean %0.4f V, ripple %0.1f mV, %0d pulses in 600 cycles, %0d failures",
                 mode_name(mode), current * 1.0e6, mean, (high - low) * 1.0e3, pulses - pulses_start,
                 failures - failures_start);
    endtask

    // Force VOUT through the pad in the trip test and read CMP
    task automatic trip_test();
        real steps[8] = '{5.02, 4.92, 4.98, 4.96, 4.975, 4.965, 4.971, 4.969};
        int failures_start, pulses_start;
        failures_start = failures;
        pulses_start = pulses;
        to_offset(70.0);
        test = 2'b01;
        foreach (steps[index]) begin
            to_offset(70.0);
            pad_voltage = steps[index];
            run_segment(5);
            expect_bit($sformatf("cmp with the pad at %0.3f V", steps[index]), cmp, steps[index] > Trip);
        end
        pad_voltage = 5.0;
        $display("trip test: %0d pad steps, %0d pulses, %0d failures",
                 $size(steps), pulses - pulses_start, failures - failures_start);
    endtask

    // Enter and leave every mode at several phases while the rail runs
    task automatic walk_modes();
        real offsets[4] = '{10.0, 49.5, 50.5, 99.5};
        int failures_start, changes;
        failures_start = failures;
        changes = 0;
        load = 100.0e-6;
        for (int from = 0; from < 4; from++)
            for (int to = 0; to < 4; to++)
                if (from != to)
                    foreach (offsets[index]) begin
                        to_offset(70.0);
                        test = 2'(from);
                        run_segment(12);
                        to_offset(offsets[index]);
                        test = 2'(to);
                        changes++;
                        repeat (2) to_offset(70.0);
                        run_segment(12);
                    end
        $display("mode walk: %0d changes over 12 ordered pairs, %0d failures", changes, failures - failures_start);
    endtask

    // Assert and release reset at every phase of the clock
    // No offset lies on a CLK edge, because a zero-delay simulation orders two
    // events of the same instant arbitrarily.
    task automatic sweep_reset(input string label);
        real offsets[36] = '{0.1, 0.5, 1.0, 2.0, 4.5, 5.0, 10.0, 15.0, 20.0, 25.0, 30.0, 35.0,
                             40.0, 45.0, 48.0, 49.0, 49.5, 49.9, 50.1, 50.5, 51.0, 52.0, 54.5,
                             55.0, 60.0, 65.0, 70.0, 75.0, 80.0, 85.0, 90.0, 95.0, 98.0, 99.0,
                             99.5, 99.9};
        int failures_start, cases, cut;
        failures_start = failures;
        cases = 0;
        cut = 0;
        test = 2'b00;
        foreach (offsets[assert_index])
            foreach (offsets[release_index]) begin
                to_offset(offsets[assert_index]);
                if (gclk === 1'b1)
                    cut++;
                reset_n = 1'b0;
                #(Settle);
                expect_bit("cmp after reset", cmp, 1'b0);
                repeat (1 + cases % 3) @(posedge clk);
                #(offsets[release_index]);
                reset_n = 1'b1;
                cases++;
                repeat (3) to_offset(70.0);
            end
        $display("reset sweep %s: %0d cases, %0d asserted during a pulse, %0d failures",
                 label, cases, cut, failures - failures_start);
    endtask

    // Drive the inputs at random from a fixed seed
    task automatic random_cases();
        int choice, failures_start, pulses_start;
        failures_start = failures;
        open_loop = 1'b1;
        bench_above = 1'b0;
        to_offset(70.0);
        test = 2'b00;
        reset_n = 1'b0;
        pulses_start = pulses;

        // Hold reset for ten cycles with the comparator below the trip
        repeat (10) @(posedge clk);
        if (gclk !== 1'b0 || cmp !== 1'b0)
            fail($sformatf("reset leaves gclk %b cmp %b", gclk, cmp));

        // Release reset in a low phase
        @(negedge clk);
        #20 reset_n = 1'b1;

        // Stimulate clear of the sampling edge
        repeat (Cycles) begin
            @(posedge clk);
            #(10 + $unsigned($random(seed)) % 30);
            choice = $unsigned($random(seed)) % 100;
            if (choice < 30)
                bench_above = ~bench_above;
            if (choice >= 90 && choice < 93)
                reset_n = 1'b0;
            @(negedge clk);
            #(10 + $unsigned($random(seed)) % 30);
            choice = $unsigned($random(seed)) % 100;
            if (choice < 20)
                bench_above = ~bench_above;
            if (choice >= 90 && choice < 94)
                test = 2'($unsigned($random(seed)));
            if (!reset_n && choice >= 50)
                reset_n = 1'b1;
        end
        reset_n = 1'b1;
        open_loop = 1'b0;
        $display("random cases: %0d cycles, %0d pulses, %0d failures",
                 Cycles, pulses - pulses_start, failures - failures_start);
    endtask

    initial begin
        realtime released;

        // Hold reset from power-up with the rail precharged
        $display("power-up: VOUT %0.3f V, reset held for 10 cycles", vout);
        repeat (2) @(posedge clk);
        checking = 1'b1;
        repeat (8) @(posedge clk);

        // Start up at full load
        to_offset(70.0);
        reset_n = 1'b1;
        released = $realtime;
        load = 300.0e-6;
        repeat (1000)
            if (vout <= Trip)
                @(posedge clk);
        if (vout > Trip)
            $display("start-up: VOUT reached the trip %0.2f us after reset release", ($realtime - released) / 1000.0);
        else
            fail("VOUT never reached the trip");

        // Regulate in every pumping mode
        regulate(2'b00, 300.0e-6);
        regulate(2'b00, 10.0e-6);
        regulate(2'b00, 100.0e-6);
        regulate(2'b10, 100.0e-6);
        regulate(2'b11, 100.0e-6);
        regulate(2'b00, 300.0e-6);

        // Exercise the trip test, the mode changes and reset
        trip_test();
        walk_modes();
        load = 300.0e-6;
        to_offset(70.0);
        test = 2'b00;
        repeat (200) to_offset(70.0);
        sweep_reset("in the loop");
        open_loop = 1'b1;
        bench_above = 1'b0;
        sweep_reset("with ABOVE low");
        open_loop = 1'b0;

        // Run the random cases
        random_cases();

        $display("closed loop: %0d pulses, %0d failures", pulses, failures);
        $display("tally failures %0d", failures);
        $finish;
    end

endmodule
