// Self-checking bench of track_filter in a behavioural locked loop

`timescale 1ns / 1ps

module track_filter_tb;

    localparam real CLOCK_PERIOD = 12.8;
    localparam real FREF = 312.5e6;
    localparam real LOCK_RANGE = 20e6;
    localparam real HZ_PER_LSB = 0.3e6;
    localparam real PI = 3.14159265358979;

    // Extra logic cycles between the phase and the filter's input. At 0 the loop has
    // 3 cycles from a code step to the step that answers it: half a cycle in the
    // model, then the filter's two retiming flops and its code register.
    parameter int EXTRA_DELAY = 0;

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

    // behavioural locked loop
    // Each logic cycle is four reference cycles of the injection-locked phase,
    // theta += 2 pi df / fref - beta sin(theta), with the frequency offset set by
    // the code's distance from the target. A positive phase leads and reads early.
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
            if (theta > PI) theta = theta - 2.0 * PI;
            if (theta < -PI) theta = theta + 2.0 * PI;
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

    // steps, sign changes and excursion in the fast gear
    task automatic run(input int cycles);
        repeat (cycles) @(posedge clk);
        #1;
    endtask

    task automatic restart(input logic [9:0] code_preset);
        enable = 1'b0;
        preset = code_preset;
        run(4);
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

    initial begin
        bit       geared;
        bit       monotonic;
        int       reached;
        int       changed_at;
        int       lowest, highest;
        int       start_code;
        logic [9:0] previous_code;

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

        // fast gear from below the target
        forcing = 1'b0;
        theta = 0.0;
        restart(10'd300);
        monotonic = 1'b1;
        previous_code = code;
        reached = -1;
        changed_at = -1;
        for (int k = 0; k < 400; k++) begin
            run(1);
            if (reached < 0 && code < previous_code) monotonic = 1'b0;
            if (reached < 0 && real'(code) > target) reached = k;
            if (changed_at < 0 && slow_gear) changed_at = k;
            previous_code = code;
        end
        check(monotonic && reached >= 0, "fast gear rises to the target");
        check(reached >= 45 && reached <= 56, "fast gear steps one LSB a decision");
        $display("gear_change_us = %0.3f", (changed_at - reached) * CLOCK_PERIOD / 1000.0);
        check(changed_at > reached && (changed_at - reached) * CLOCK_PERIOD <= 2000.0, "gear change within 2 us of the target");

        // slow gear holds the target
        lowest = code;
        highest = code;
        for (int k = 0; k < 2000; k++) begin
            run(1);
            if (code < lowest) lowest = code;
            if (code > highest) highest = code;
        end
        check(slow_gear && real'(lowest) >= target - 2.0 && real'(highest) <= target + 2.0, "slow gear holds the target within 2 LSB");

        // slow gear slope: K decisions a step
        forcing = 1'b1;
        forced_value = 1'b1;
        run(3);
        start_code = code;
        run(192 * 10);
        check(code - start_code >= 9 && code - start_code <= 10, "slow gear steps once in K decisions");
        forced_value = 1'b0;
        run(3);
        start_code = code;
        run(192 * 10);
        check(start_code - code >= 9 && start_code - code <= 10, "slow gear steps down once in K decisions");

        // fast gear from above the target
        forcing = 1'b0;
        theta = 0.0;
        target = 601.7;
        restart(10'd660);
        run(1);
        check(!slow_gear, "disable returns to the fast gear");
        monotonic = 1'b1;
        previous_code = code;
        reached = -1;
        changed_at = -1;
        for (int k = 0; k < 400; k++) begin
            run(1);
            if (reached < 0 && code > previous_code) monotonic = 1'b0;
            if (reached < 0 && real'(code) < target) reached = k;
            if (changed_at < 0 && slow_gear) changed_at = k;
            previous_code = code;
        end
        check(monotonic && reached >= 0, "fast gear falls to the target");
        $display("gear_change_down_us = %0.3f", (changed_at - reached) * CLOCK_PERIOD / 1000.0);
        check(changed_at > reached && (changed_at - reached) * CLOCK_PERIOD <= 2000.0, "gear change within 2 us of the target from above");

        // slipping loop: a continuous run, then beats with runs of 16 and 8 decisions
        restart(10'd500);
        force_pattern(1'b1, 1000, 1000, geared);
        check(!geared, "no gear change in a continuous early run");
        check(code == 10'd1023, "code saturates at 1023");
        force_pattern(1'b1, 1000, 200, geared);
        check(code == 10'd1023, "code stays at 1023");
        force_pattern(1'b0, 1200, 1200, geared);
        check(code == 10'd0, "code saturates at 0");
        check(!geared, "no gear change in a continuous late run");
        force_pattern(1'b0, 1200, 200, geared);
        check(code == 10'd0, "code stays at 0");

        restart(10'd500);
        force_pattern(1'b1, 16, 4000, geared);
        check(!geared, "no gear change in a beat of 16-decision runs");
        restart(10'd500);
        force_pattern(1'b1, 8, 4000, geared);
        check(!geared, "no gear change in a beat of 8-decision runs");

        // slow gear saturation
        restart(10'd1020);
        force_pattern(1'b1, 2, 200, geared);
        check(slow_gear, "alternating decisions change gear");
        force_pattern(1'b1, 192 * 8, 192 * 8, geared);
        check(code == 10'd1023, "slow gear saturates at 1023");

        // reset in the slow gear
        rst_n = 1'b0;
        #1;
        check(!outputs_unknown() && !slow_gear && code == preset, "asynchronous reset returns the code to the preset");
        run(2);
        rst_n = 1'b1;
        run(4);

        check(unknown_cycles == 0, "no unknown output after reset");
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1);
        $finish(0);
    end

endmodule
