// lizard-start behavioural model
`timescale 1ns / 1ps
// Real-number view of the IP up to pass-on, one equation per block, advanced every STEP ns. Its
// parameters come from block simulations at one corner, read from a file of "name value" lines.
// The latch is taken to work from any VSTART above 0: below D1 it is held clear anyway.
//
// The pump is its Thevenin source (Voc, Rout at the clock f_osc) spread over its N stages: each
// stage adds (Voc - VIN)/N through Rout/N, and each tap carries one stage's flying capacitance.
// Held still it gives (Voc - V)/Rout, the transistors' line; while VSTART rises, the taps' charge
// is drawn too, which slows a cold start.

module lizard_start #(
    parameter string PARAMS = "model_params.txt",
    parameter int    STEP = 100,            // ns
    parameter int    MAX_STAGES = 16
) (
    input  logic range_high,                // RANGE strapped to VIN
    input  logic disabled,                  // DISABLE driven high by the boost converter
    input  logic vin_on,                    // the harvester connected
    input  real  i_load,                    // VOUT's load, drawn from VSTART while PASS is high, A
    output real  vstart,
    output logic pass
);
    // parameters of the corner
    real f_osc;          // ring frequency once VBOOST has settled, Hz
    real f_vin;          // ring frequency on VIN alone, before VBOOST rises, Hz
    real t_boost;        // time from VIN to VBOOST settled, s
    real pump_voc;       // pump open-circuit voltage on the clock f_osc, V
    real pump_rout;      // pump output resistance on the clock f_osc, ohm
    int  stages;         // pump stages
    real c_stage;        // one stage's flying capacitance, F
    real vin;            // VIN, V
    real c_out;          // COUT, F
    real i_detect;       // D1 and D2 together below the trigger, A
    real d1_rise_high, d1_fall_high, d2_high;   // trips, high range, V
    real d1_rise_low, d1_fall_low, d2_low;      // trips, low range, V

    function automatic real value_of(string wanted);
        int fd;
        string name;
        real value;
        fd = $fopen(PARAMS, "r");
        if (fd == 0) $fatal(1, "model: cannot open %s", PARAMS);
        while ($fscanf(fd, "%s %f\n", name, value) == 2) begin
            if (name == wanted) begin
                $fclose(fd);
                return value;
            end
        end
        $fclose(fd);
        $fatal(1, "model: %s has no line for %s", PARAMS, wanted);
        return 0.0;
    endfunction

    initial begin
        f_osc = value_of("f_osc_hz");
        f_vin = value_of("f_vin_hz");
        t_boost = value_of("t_boost_s");
        pump_voc = value_of("pump_voc_v");
        pump_rout = value_of("pump_rout_ohm");
        stages = int'(value_of("pump_stages"));
        c_stage = value_of("pump_stage_c_f");
        vin = value_of("vin_v");
        if (stages < 1 || stages > MAX_STAGES) $fatal(1, "model: %0d pump stages", stages);
        if (STEP * 1e-9 > 0.2 * pump_rout / stages * c_stage)
            $fatal(1, "model: a step of %0d ns is too coarse for a stage time constant of %g s",
                   STEP, pump_rout / stages * c_stage);
        c_out = value_of("c_out_f");
        i_detect = value_of("i_detect_a");
        d1_rise_high = value_of("d1_rise_high_v");
        d1_fall_high = value_of("d1_fall_high_v");
        d2_high = value_of("d2_high_v");
        d1_rise_low = value_of("d1_rise_low_v");
        d1_fall_low = value_of("d1_fall_low_v");
        d2_low = value_of("d2_low_v");
    end

    // pump held at v: the Thevenin line, whose resistance scales with the clock, Rout f_osc / f
    function automatic real pump_current(real v, real f);
        if (f <= 0.0) return 0.0;            // stopped: the isolator cuts the pump off COUT
        return (pump_voc - v) / (pump_rout * f_osc / f);
    endfunction

    // pump stage j, from tap j-1 to tap j
    function automatic real stage_current(real v_in, real v_out, real f);
        if (f <= 0.0) return 0.0;
        return (v_in + (pump_voc - vin) / stages - v_out) / (pump_rout / stages * f_osc / f);
    endfunction

    // detectors: static trips; D1 falls at its own, lower, level
    logic d1, d2, alive, stop;
    real d1_rise, d1_fall, d2_trip;
    always @* begin
        d1_rise = range_high ? d1_rise_high : d1_rise_low;
        d1_fall = range_high ? d1_fall_high : d1_fall_low;
        d2_trip = range_high ? d2_high : d2_low;
    end

    lizard_control control (
        .alive(alive), .d1(d1), .d2(d2), .disabled(disabled), .pass(pass), .stop(stop)
    );

    // taps of the pump, 0 (VIN) to stages (VSTART); COUT carries half the last stage
    real tap [0:MAX_STAGES];
    real i_stage [1:MAX_STAGES];
    real t_on, f_ring, i_in;
    initial begin
        vstart = 0.0;
        foreach (tap[j]) tap[j] = 0.0;
        t_on = -1.0;
        d1 = 1'b0;
        d2 = 1'b0;
        alive = 1'b0;
    end

    always #(STEP) begin
        if (vin_on && t_on < 0.0) t_on = $realtime * 1e-9;
        if (!vin_on || stop) f_ring = 0.0;
        else if ($realtime * 1e-9 - t_on < t_boost) f_ring = f_vin;
        else f_ring = f_osc;
        tap[0] = vin_on ? vin : 0.0;
        tap[stages] = vstart;
        for (int j = 1; j <= stages; j++) i_stage[j] = stage_current(tap[j-1], tap[j], f_ring);
        for (int j = 1; j < stages; j++) tap[j] = tap[j] + (i_stage[j] - i_stage[j+1]) * STEP * 1e-9 / c_stage;
        i_in = i_stage[stages] - i_detect - (pass ? i_load : 0.0);
        vstart = vstart + i_in * STEP * 1e-9 / (c_out + c_stage / 2.0);
        if (vstart < 0.0) vstart = 0.0;
        alive = vstart > 0.0;
        d1 = d1 ? vstart >= d1_fall : vstart >= d1_rise;
        d2 = vstart >= d2_trip;
    end
endmodule
