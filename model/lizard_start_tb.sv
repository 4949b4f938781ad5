// lizard-start model bench: one cold start, high range
`timescale 1ns / 1ps

module lizard_start_tb;
    logic vin_on = 1'b0, disabled = 1'b0, range_high = 1'b1;
    real vstart;
    logic pass;
    real t_pass;

    lizard_start #(.PARAMS("model_params.txt")) dut (
        .range_high(range_high), .disabled(disabled), .vin_on(vin_on), .i_load(0.0), .vstart(vstart),
        .pass(pass)
    );

    initial begin
        #10_000 vin_on = 1'b1;
    end

    // waveform for the datasheet, every microsecond
    int wave;
    initial begin
        wave = $fopen("model_wave.txt", "w");
        if (wave == 0) $fatal(1, "model: cannot write model_wave.txt");
        $fwrite(wave, "time_s vstart_v pass\n");
        forever begin
            $fwrite(wave, "%e %e %0d\n", $realtime * 1e-9, vstart, pass);
            #1_000;
        end
    end

    // the model's pump current at half the trigger, on the settled clock
    initial begin
        #1;
        $display("pump_half_na = %g", 1e9 * dut.pump_current(dut.d2_high / 2.0, dut.f_osc));
    end

    initial begin
        fork
            begin
                wait (pass === 1'b1);
                t_pass = ($realtime - 10_000) * 1e-6;
                $display("t_pass_ms = %g", t_pass);
                $display("vstart_at_pass_v = %g", vstart);
                #50_000;
            end
            begin
                #50_000_000;
                $display("model: no pass-on within 50 ms");
            end
        join_any
        $fclose(wave);
        $finish;
    end
endmodule
