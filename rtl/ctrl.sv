// Kahlift control logic

module ctrl (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       above,
    input  logic [1:0] test,
    output logic       gclk,
    output logic       en_a,
    output logic       en_b,
    output logic       mux_en,
    output logic       cmp
);

    logic sample;
    logic enable;

    // Sample the comparator on the falling clock edge
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n)
            sample <= 1'b0;
        else
            sample <= above;
    end

    // Decode the test mode
    always_comb begin
        en_a   = (test != 2'b11);
        en_b   = (test != 2'b10);
        mux_en = (test == 2'b01);
    end

    // Pass the next pulse while below the trip
    // Reset also masks the gate directly, because a cleared sample reads as
    // below the trip. The gate's latch holds its enable while CLK is high, so a
    // pulse that has already started is finished whole.
    assign enable = reset_n && !sample && !mux_en;

    // Gate the clock with the kit's integrated latch
    (* keep *)
    sky130_fd_sc_hd__dlclkp_2 clock_gate (
        .CLK  (clk),
        .GATE (enable),
        .GCLK (gclk)
    );

    // Drive the CMP pin from its own buffer
    // The pin's 1 pF (route and output-cell input) stays off the sample net
    // that feeds the gate's latch. Use buf_8, the smallest hd buffer that is
    // characterised to 1 pF at the slow corner (buf_6 stops at 0.36 pF).
    (* keep *)
    sky130_fd_sc_hd__buf_8 cmp_driver (
        .A (sample),
        .X (cmp)
    );

endmodule
