// lizard-start model: range, sag and restart checks
`timescale 1ns / 1ps

module lizard_start_logic_tb;
    int failures = 0;
    int checks = 0;

    task automatic check(string step, logic good);
        checks++;
        if (!good) begin
            failures++;
            $display("logic: %s", step);
        end
    endtask

    // high range, a sag after pass-on, then a restart
    logic high_vin = 1'b0;
    real high_load = 0.0;
    real high_vstart;
    logic high_pass;
    lizard_start #(.PARAMS("tests/cases/model/logic_params.txt")) high (
        .range_high(1'b1), .disabled(1'b0), .vin_on(high_vin), .i_load(high_load),
        .vstart(high_vstart), .pass(high_pass)
    );

    // low range, same parts
    logic low_vin = 1'b0;
    real low_vstart;
    logic low_pass;
    lizard_start #(.PARAMS("tests/cases/model/logic_params.txt")) low (
        .range_high(1'b0), .disabled(1'b0), .vin_on(low_vin), .i_load(0.0),
        .vstart(low_vstart), .pass(low_pass)
    );

    // high range, DISABLE raised after pass-on, then the same sag
    logic held_vin = 1'b0, held_disabled = 1'b0;
    real held_load = 0.0;
    real held_vstart;
    logic held_pass;
    lizard_start #(.PARAMS("tests/cases/model/logic_params.txt")) held (
        .range_high(1'b1), .disabled(held_disabled), .vin_on(held_vin), .i_load(held_load),
        .vstart(held_vstart), .pass(held_pass)
    );

    // a part whose D2 trips below its D1: the clear wins until D1 is reached
    logic swapped_vin = 1'b0;
    real swapped_vstart;
    logic swapped_pass;
    lizard_start #(.PARAMS("tests/cases/model/logic_params_d2_below_d1.txt")) swapped (
        .range_high(1'b1), .disabled(1'b0), .vin_on(swapped_vin), .i_load(0.0),
        .vstart(swapped_vstart), .pass(swapped_pass)
    );

    // wait for PASS to reach a level, at most limit ns
    `define WAIT_PASS(pass, level, limit) \
        seen = 1'b0; \
        fork \
            begin wait (pass === level); seen = 1'b1; end \
            begin #(limit); end \
        join_any \
        disable fork;

    logic seen;
    real level;

    initial begin
        #1_000;
        high_vin = 1'b1;
        low_vin = 1'b1;
        held_vin = 1'b1;
        swapped_vin = 1'b1;

        // pass-on at each range's D2
        `WAIT_PASS(high_pass, 1'b1, 5_000_000)
        check("high range: PASS never rises", seen);
        check($sformatf("high range: PASS at VSTART %.3f V, not at D2 1.20 V", high_vstart),
              high_vstart >= 1.20 && high_vstart < 1.21);
        check($sformatf("low range: PASS at VSTART %.3f V, before the high range's D2", low_vstart),
              low_pass === 1'b1 && low_vstart < 1.0);
        check($sformatf("low range: VSTART %.3f V held near D2 0.65 V", low_vstart),
              low_vstart >= 0.65 && low_vstart < 0.66);
        check($sformatf("swapped trips: PASS high at VSTART %.3f V, below D1 1.25 V", swapped_vstart),
              !(swapped_pass === 1'b1 && swapped_vstart < 1.25));
        `WAIT_PASS(swapped_pass, 1'b1, 5_000_000)
        check($sformatf("swapped trips: PASS at VSTART %.3f V, not at D1 1.25 V", swapped_vstart),
              seen && swapped_vstart >= 1.25 && swapped_vstart < 1.26);
        `WAIT_PASS(held_pass, 1'b1, 5_000_000)
        check("held part: PASS never rises", seen);

        // STOP: once passed on, VSTART holds with no load
        level = high_vstart;
        #20_000;
        check($sformatf("stopped: VSTART moved from %.3f to %.3f V", level, high_vstart),
              high_vstart <= level + 1e-6 && high_vstart >= level - 1e-3);

        // sag: a 1 uA load pulls VSTART down; PASS clears below D1's falling trip
        held_disabled = 1'b1;
        #1_000;
        high_load = 1e-6;
        held_load = 1e-6;
        `WAIT_PASS(high_pass, 1'b0, 1_000_000)
        check("sag: PASS never clears", seen);
        check($sformatf("sag: PASS clears at VSTART %.3f V, not at D1's fall 1.08 V", high_vstart),
              high_vstart < 1.08 && high_vstart > 1.07);
        check("hand-over: DISABLE lets PASS clear", held_pass === 1'b1);
        check($sformatf("hand-over: VSTART %.3f V not below D1", held_vstart), held_vstart < 1.08);

        // restart: the load goes, the pump runs again, and PASS rises at D2 once more
        high_load = 0.0;
        level = high_vstart;
        #20_000;
        check($sformatf("restart: VSTART %.3f V did not rise from %.3f V", high_vstart, level), high_vstart > level + 0.01);
        `WAIT_PASS(high_pass, 1'b1, 5_000_000)
        check($sformatf("restart: second PASS at VSTART %.3f V", high_vstart), seen && high_vstart >= 1.20 && high_vstart < 1.21);

        // DISABLE falls with VSTART below D1: PASS clears
        held_disabled = 1'b0;
        #1_000;
        check("hand-over ended below D1: PASS still high", held_pass === 1'b0);

        $display("model_logic_checks = %0d", checks);
        $display("model_logic_failures = %0d", failures);
        $finish;
    end
endmodule
