// Self-checking bench of track_filter in a behavioural injection-locked loop

`timescale 1ns / 1ps

module track_filter_tb;

    localparam real CLOCK_PERIOD = 12.8;
    localparam real FREF = 312.5e6;
    localparam real LOCK_RANGE = 20e6;
    localparam real HZ_PER_LSB = 0.3e6;
    localparam real PI = 3.14159265358979;
    localparam real GEAR_CHANGE_NS = 2000.0;

    // Logic cycles from a code step to the filter's step that answers it. The model
    // alone gives 3: half a cycle from the code to the phase, the filter's two
    // retiming flops and its code register. The rest is a delay line on early.
    parameter int LOOP_LATENCY = 5;
    parameter int FILTER_LATENCY = 5;

    localparam int EXTRA_DELAY = LOOP_LATENCY - 3;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       enable = 1'b0;
    logic [9:0] preset = 10'd300;
    logic [9:0] slow_k = 10'd192;
    logic       early;
    logic [9:0] code;
    logic       slow_gear;

    int passed = 0;
    int failed = 0;

    always #(CLOCK_PERIOD / 2) clk = ~clk;

    track_filter dut (
        .clk(clk),
        .rst_n(rst_n),
        .early(early),
        .enable(enable),
        .preset(preset),
        .latency(4'(FILTER_LATENCY)),
        .slow_k(slow_k),
        .code(code),
        .slow_gear(slow_gear)
    );

    task automatic check(input bit condition, input string name);
        if (condition) begin
            passed++;
            $display("pass: %s", name);
        end else begin
            failed++;
            $display("FAIL: %s (t = %0.3f us, code = %0d, slow_gear = %b)", name, $realtime / 1000.0, code, slow_gear);
        end
    endtask

    // behavioural injection-locked loop
    // Each logic cycle is four reference cycles of the injection phase,
    // theta += 2 pi df / fref - beta sin(theta), with the frequency offset set by the
    // code's distance from the target. The flop sees the divided edge, which moves one
    // of 16 slots for each slip of 2 pi, so theta is kept within +-16 pi and a
    // positive theta leads and reads early. In lock theta stays within +-pi / 2.
    real  target = 350.3;
    real  theta = 0.0;
    logic model_early = 1'b0;
    logic [EXTRA_DELAY:0] delayed = '0;

    logic forcing = 1'b1;
    logic forced_value = 1'bx;

    always @(negedge clk) begin
        real offset;
        offset = (target - real'(code)) * HZ_PER_LSB;
        repeat (4) begin
            theta = theta + 2.0 * PI * offset / FREF - 2.0 * PI * LOCK_RANGE / FREF * $sin(theta);
            if (theta > 16.0 * PI) theta = theta - 32.0 * PI;
            if (theta <= -16.0 * PI) theta = theta + 32.0 * PI;
        end
        model_early = theta > 0.0;
        delayed = {delayed, model_early};
    end

    assign early = forcing ? forced_value : delayed[EXTRA_DELAY];

    // Icarus 13 reports a concatenation as unknown when it is not, so test each output
    function automatic bit outputs_unknown();
        return $isunknown(code) || $isunknown(slow_gear);
    endfunction

    // unknown outputs from the first reset on
    logic armed = 1'b0;
    int   unknown_cycles = 0;

    always @(negedge clk)
        if (armed && outputs_unknown()) unknown_cycles++;

    task automatic run(input int cycles);
        repeat (cycles) @(posedge clk);
        #1;
    endtask

    task automatic restart(input logic [9:0] code_preset);
        enable = 1'b0;
        preset = code_preset;
        theta = 0.0;
        run(LOOP_LATENCY + 4);
        enable = 1'b1;
    endtask

    task automatic force_pattern(input bit first, input int run_length, input int cycles, output bit geared);
        geared = 1'b0;
        forcing = 1'b1;
        for (int k = 0; k < cycles; k++) begin
            forced_value = first ^ ((k / run_length) % 2 == 1);
            @(posedge clk);
            #1;
            if (slow_gear) geared = 1'b1;
        end
    endtask

    // repeated runs of early_run early and late_run late decisions
    task automatic force_runs(input int early_run, input int late_run, input int cycles, output bit geared);
        geared = 1'b0;
        forcing = 1'b1;
        for (int k = 0; k < cycles; k++) begin
            forced_value = k % (early_run + late_run) < early_run;
            @(posedge clk);
            #1;
            if (slow_gear) geared = 1'b1;
        end
    endtask

    // closed loop from a preset, with the cycle of the gear change or -1
    task automatic track(input real loop_target, input logic [9:0] code_preset, input int cycles,
                         output int changed_at);
        forcing = 1'b0;
        target = loop_target;
        restart(code_preset);
        changed_at = -1;
        for (int k = 1; k <= cycles; k++) begin
            run(1);
            if (changed_at < 0 && slow_gear) changed_at = k;
        end
    endtask

    // start a few LSB from the target, change gear, then hold the target
    task automatic approach(input int start);
        int   changed_at;
        int   lowest, highest;
        real  loop_target;
        string side;

        loop_target = start < 0 ? 350.3 : 601.7;
        side = $sformatf("%0d LSB %s", start < 0 ? -start : start, start < 0 ? "below" : "above");
        track(loop_target, 10'($rtoi(loop_target) + start), 400, changed_at);
        $display("gear_change_us = %0.3f", changed_at * CLOCK_PERIOD / 1000.0);
        check(changed_at > 0 && changed_at * CLOCK_PERIOD <= GEAR_CHANGE_NS,
              {"gear change within 2 us from ", side});

        lowest = code;
        highest = code;
        for (int k = 0; k < 2000; k++) begin
            run(1);
            if (code < lowest) lowest = code;
            if (code > highest) highest = code;
        end
        check(slow_gear && real'(lowest) >= loop_target - 2.0 && real'(highest) <= loop_target + 2.0,
              {"slow gear holds the target within 2 LSB from ", side});
    endtask

    // fast gear slope from far off, steps being the LSB steps to cross the target
    task automatic far(input real loop_target, input logic [9:0] code_preset, input int steps);
        bit         rising;
        bit         monotonic;
        int         reached;
        logic [9:0] previous_code;

        forcing = 1'b0;
        target = loop_target;
        rising = loop_target > real'(code_preset);
        restart(code_preset);
        monotonic = 1'b1;
        previous_code = code;
        reached = -1;
        for (int k = 1; k <= 600 && reached < 0; k++) begin
            run(1);
            if (rising ? code < previous_code : code > previous_code) monotonic = 1'b0;
            if (rising ? real'(code) > loop_target : real'(code) < loop_target) reached = k;
            previous_code = code;
        end
        $display("target_reached_cycles = %0d", reached);
        check(monotonic && reached > 0, $sformatf("fast gear moves straight from %0d to %0.1f", code_preset, loop_target));
        check(reached >= (steps - 1) * FILTER_LATENCY && reached <= steps * FILTER_LATENCY + 2,
              $sformatf("fast gear steps once in %0d decisions from %0d", FILTER_LATENCY, code_preset));
    endtask

    // forced beat: a plant that keeps slipping, its offset beyond the lock range
    task automatic beat(input real offset_hz);
        int   changed_at;
        int   flips;
        logic last;

        forcing = 1'b0;
        target = 500.0 + offset_hz / HZ_PER_LSB;
        restart(10'd500);
        changed_at = -1;
        flips = 0;
        last = early;
        for (int k = 1; k <= 4000; k++) begin
            run(1);
            if (early != last) flips++;
            last = early;
            if (changed_at < 0 && slow_gear) changed_at = k;
        end
        $display("beat_decision_runs = %0.1f", 4000.0 / (flips + 1));
        check(flips >= 40, $sformatf("the loop slips at a %0.0f MHz offset", offset_hz / 1e6));
        check(changed_at < 0, $sformatf("no gear change in a beat at a %0.0f MHz offset", offset_hz / 1e6));
    endtask

    initial begin
        string name;
        int    start;
        bit    geared;
        bit    held;
        int    start_code;

        if (!$value$plusargs("case=%s", name)) name = "";
        if (!$value$plusargs("start=%d", start)) start = -3;
        $display("case %s, loop latency %0d, filter latency %0d", name, LOOP_LATENCY, FILTER_LATENCY);

        // reset with the decision still unknown
        #3;
        rst_n = 1'b0;
        #1;
        armed = 1'b1;
        check(!outputs_unknown(), "outputs known in reset");
        run(3);
        rst_n = 1'b1;
        run(2);
        forced_value = 1'b0;
        run(10);
        check(code == 10'd300 && !slow_gear, "preset loaded while disabled");

        if (name == "reset") begin
            restart(10'd700);
            force_pattern(1'b1, 2, 200, geared);
            check(slow_gear, "alternating decisions change gear");
            rst_n = 1'b0;
            #1;
            check(!outputs_unknown() && !slow_gear && code == preset,
                  "asynchronous reset returns the code to the preset");
            enable = 1'b0;
            run(2);
            rst_n = 1'b1;
            run(4);
            check(code == preset && !slow_gear, "preset held after reset");
            enable = 1'b1;
            rst_n = 1'b0;
            #1;
            run(2);
            rst_n = 1'b1;
            held = 1'b1;
            for (int k = 0; k < 4; k++) begin
                #1;
                if (code != preset) held = 1'b0;
                run(1);
            end
            check(held, "code stays at the preset when reset is released with enable high");
        end else if (name == "approach") begin
            approach(start);
        end else if (name == "far") begin
            far(350.3, 10'd300, 51);
            far(601.7, 10'd660, 59);
        end else if (name == "slow") begin
            restart(10'd500);
            force_pattern(1'b1, 2, 200, geared);
            check(slow_gear, "alternating decisions change gear");

            force_pattern(1'b1, 192 * 10, 3, geared);
            start_code = code;
            force_pattern(1'b1, 192 * 10, 192 * 10, geared);
            check(code - start_code >= 9 && code - start_code <= 10, "slow gear steps once in K decisions");
            force_pattern(1'b0, 192 * 10, 3, geared);
            start_code = code;
            force_pattern(1'b0, 192 * 10, 192 * 10, geared);
            check(start_code - code >= 9 && start_code - code <= 10, "slow gear steps down once in K decisions");

            restart(10'd1020);
            run(1);
            check(!slow_gear, "disable returns to the fast gear");
            force_pattern(1'b1, 2, 200, geared);
            check(slow_gear, "alternating decisions change gear near 1023");
            force_pattern(1'b1, 192 * 8, 192 * 8, geared);
            check(code == 10'd1023, "slow gear saturates at 1023");
        end else if (name == "runs") begin
            restart(10'd500);
            force_pattern(1'b1, 100 * FILTER_LATENCY, 100 * FILTER_LATENCY, geared);
            // the first enabled cycle loads the preset, so one step less than the run's length over L
            check(code == 10'd599, "fast gear steps once in L decisions of a run");
            force_pattern(1'b1, 440 * FILTER_LATENCY, 440 * FILTER_LATENCY, geared);
            check(!geared, "no gear change in a continuous early run");
            check(code == 10'd1023, "code saturates at 1023");
            force_pattern(1'b1, 1000, 200, geared);
            check(code == 10'd1023, "code stays at 1023");
            force_pattern(1'b0, 1040 * FILTER_LATENCY, 1040 * FILTER_LATENCY, geared);
            check(!geared, "no gear change in a continuous late run");
            check(code == 10'd0, "code saturates at 0");
            force_pattern(1'b0, 1000, 200, geared);
            check(code == 10'd0, "code stays at 0");

            restart(10'd500);
            force_pattern(1'b1, 16, 4000, geared);
            check(!geared, "no gear change in a beat of 16-decision runs");

            // either side of 64 / (2L) sign changes in a window
            restart(10'd500);
            force_pattern(1'b1, 2 * FILTER_LATENCY - 1, 200, geared);
            check(geared, "runs of 2L - 1 decisions change gear");
            restart(10'd500);
            force_pattern(1'b1, 2 * FILTER_LATENCY + 1, 4000, geared);
            check(!geared, "no gear change in runs of 2L + 1 decisions");

            // enough sign changes but a drifting code
            restart(10'd500);
            force_runs(7, 2, 4000, geared);
            check(!geared, "no gear change while the code drifts 7 LSB a window");
        end else if (name == "beat") begin
            beat(25e6);
            beat(40e6);
            beat(-40e6);
            beat(55e6);
        end else begin
            check(1'b0, {"known case ", name});
        end

        check(unknown_cycles == 0, "no unknown output after reset");
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1);
        $finish(0);
    end

endmodule
