// lizard-start control: PASS latch and STOP
`timescale 1ns / 1ps
// The control is drawn in transistors on VSTART; this is its logic. The latch works only once
// VSTART has reached its working level (alive); below that every output is 0, as the drawn
// latch's pull-downs hold PASS there.

module lizard_control (
    input  logic alive,    // VSTART above the latch's working level
    input  logic d1,       // VSTART above D1
    input  logic d2,       // VSTART above D2
    input  logic disabled, // DISABLE read high
    output logic pass,
    output logic stop      // ring and clocks held
);
    logic held;

    // set by D2, cleared by !D1 unless DISABLE is high; the clear wins when both act
    always_latch begin
        if (!alive)
            held = 1'b0;
        else if (!d1 && !disabled)
            held = 1'b0;
        else if (d2)
            held = 1'b1;
    end

    assign pass = alive && held;
    assign stop = pass || disabled;
endmodule
