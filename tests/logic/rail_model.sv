// Kahlift rail model

`timescale 1ns / 1ps

module rail_model #(
    parameter real Vin = 3.3,
    parameter real Drop = 0.3,
    parameter real ROut = 2.2e3,
    parameter real COut = 2.0e-9,
    parameter real Frequency = 10.0e6,
    parameter real RDivider = 986.0e3,
    parameter real Trip = 4.97,
    parameter real Latency = 150.3,
    parameter real Precharge = 0.5,
    parameter real Step = 1.0
) (
    input  logic gclk,
    input  logic en_a,
    input  logic en_b,
    input  real  load,
    input  logic pad_forced,
    input  real  pad_voltage,
    output logic above,
    output real  vout
);

    real open_voltage;
    logic above_now;
    int  packets_a = 0;
    int  packets_b = 0;

    // Start from the precharged output
    initial begin
        open_voltage = 2.0 * Vin - Drop;
        vout = Vin - Precharge;
        above_now = vout > Trip;
        above = above_now;
    end

    // Add one packet from a branch
    function automatic real packet(input real voltage);
        return (open_voltage - voltage) / (2.0 * Frequency * ROut) / COut;
    endfunction

    // Deliver branch A on the rising edge and branch B on the falling edge
    always @(posedge gclk)
        if (en_a === 1'b1 && !pad_forced) begin
            vout = vout + packet(vout);
            packets_a++;
        end

    always @(negedge gclk)
        if (en_b === 1'b1 && !pad_forced) begin
            vout = vout + packet(vout);
            packets_b++;
        end

    // Discharge into the load and the divider, or follow the pad
    always #(Step) begin
        if (pad_forced)
            vout = pad_voltage;
        else
            vout = vout - (load + vout / RDivider) * Step * 1.0e-9 / COut;
    end

    // Delay the comparator by the loop latency
    // A nonblocking assignment with an intra-assignment delay keeps every
    // transition, where a delayed continuous assignment would swallow any
    // excursion shorter than the latency. The latency is kept off the 1 ns
    // grid, so that ABOVE never changes at the instant of a CLK edge.
    always @(vout)
        if ((vout > Trip) != above_now) begin
            above_now = vout > Trip;
            above <= #(Latency) (vout > Trip);
        end

endmodule
