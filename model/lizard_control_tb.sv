// lizard-start control bench: self-checking, one line of figures at the end
`timescale 1ns / 1ps

module lizard_control_tb;
    logic alive = 1'b0, d1 = 1'b0, d2 = 1'b0, disabled = 1'b0;
    logic pass, stop;
    int failures = 0;
    int checks = 0;

    lizard_control dut (.alive(alive), .d1(d1), .d2(d2), .disabled(disabled), .pass(pass), .stop(stop));

    task automatic expect_outputs(string step, logic want_pass, logic want_stop);
        #10;
        checks++;
        if (pass !== want_pass || stop !== want_stop) begin
            failures++;
            $display("logic: %s: PASS %b STOP %b, expected %b %b", step, pass, stop, want_pass, want_stop);
        end
    endtask

    task automatic apply(logic a, logic one, logic two, logic dis);
        alive = a;
        d1 = one;
        d2 = two;
        disabled = dis;
    endtask

    initial begin
        // cold: below the latch's working level nothing passes, whatever the detectors read
        apply(0, 0, 0, 0); expect_outputs("cold", 0, 0);
        apply(0, 1, 1, 0); expect_outputs("cold with both detectors high", 0, 0);
        apply(0, 0, 0, 1); expect_outputs("cold, disabled", 0, 1);

        // charging, then D1, then D2: pass-on
        apply(1, 0, 0, 0); expect_outputs("charging", 0, 0);
        apply(1, 1, 0, 0); expect_outputs("above D1", 0, 0);
        apply(1, 1, 1, 0); expect_outputs("above D2", 1, 1);

        // sag: below D2 PASS holds, below D1 it clears and the ring runs again
        apply(1, 1, 0, 0); expect_outputs("sag below D2", 1, 1);
        apply(1, 0, 0, 0); expect_outputs("sag below D1", 0, 0);
        apply(1, 1, 0, 0); expect_outputs("back above D1 only", 0, 0);
        apply(1, 1, 1, 0); expect_outputs("second pass-on", 1, 1);

        // hand-over: DISABLE holds PASS through a dip below D1, and a dip after DISABLE falls clears it
        apply(1, 1, 1, 1); expect_outputs("handed over", 1, 1);
        apply(1, 0, 0, 1); expect_outputs("handed over, rail below D1", 1, 1);
        apply(1, 0, 0, 0); expect_outputs("rail gone", 0, 0);

        // unequal levels in both orders: D2 read high while D1 reads low, the clear wins
        apply(1, 0, 1, 0); expect_outputs("D2 without D1", 0, 0);
        apply(1, 1, 1, 0); expect_outputs("then D1", 1, 1);
        apply(1, 0, 0, 0); expect_outputs("cleared", 0, 0);
        apply(1, 1, 0, 0); expect_outputs("D1 without D2", 0, 0);
        apply(1, 1, 1, 0); expect_outputs("then D2", 1, 1);

        // DISABLE before pass-on stops the ring and does not pass on
        apply(1, 0, 0, 0); expect_outputs("cleared again", 0, 0);
        apply(1, 1, 0, 1); expect_outputs("disabled before pass-on", 0, 1);
        apply(1, 1, 1, 1); expect_outputs("disabled, D2 reached", 1, 1);

        // power lost while passed on
        apply(0, 1, 1, 0); expect_outputs("power lost", 0, 0);

        $display("logic_checks = %0d", checks);
        $display("logic_failures = %0d", failures);
        $finish;
    end
endmodule
