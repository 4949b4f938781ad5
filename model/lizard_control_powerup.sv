// lizard-start control power-up: no output is ever unknown
`timescale 1ns / 1ps

module lizard_control_powerup;
    logic alive, d1, d2, disabled;
    logic pass, stop;
    int unknowns = 0;
    int samples = 0;

    lizard_control dut (.alive(alive), .d1(d1), .d2(d2), .disabled(disabled), .pass(pass), .stop(stop));

    // inputs as a cold start gives them: VSTART low, every detector low, DISABLE held at VSS (low)
    initial begin
        alive = 1'b0;
        d1 = 1'b0;
        d2 = 1'b0;
        disabled = 1'b0;
        #100 alive = 1'b1;
        #100 d1 = 1'b1;
        #100 d2 = 1'b1;
        #100;
        $display("powerup_samples = %0d", samples);
        $display("powerup_unknowns = %0d", unknowns);
        $finish;
    end

    // every nanosecond from time 1 on
    always #1 begin
        samples++;
        if ((^{pass, stop}) === 1'bx) begin
            unknowns++;
            if (unknowns == 1) $display("powerup: PASS %b STOP %b at %0t", pass, stop, $time);
        end
    end
endmodule
