// ============================================================================
// adc_ctrl_tb.sv   self-checking controller testbench around the model
// ============================================================================
`timescale 1ns / 1ps

module adc_ctrl_tb;

    localparam real CLOCK_NS   = 100.0;
    localparam int  FULL_SCALE = 1023;
    localparam int  WAKE       = 200;
    localparam int  TRACK      = 16;
    localparam int  TOLERANCE  = 1;   // counts, for a crossing close to a clock edge
    localparam int  TRIALS     = 20;

    logic clk = 1'b0;
    always #(CLOCK_NS / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Model, noise off
    // ------------------------------------------------------------------------
    real        vin   = 0.1;
    logic       pd    = 1'b1;
    logic       start = 1'b0;
    logic [9:0] code;
    logic       eoc;
    logic       ready;

    adc_model #(.NOISE_V(0.0)) dut (
        .vin   (vin),
        .clk   (clk),
        .pd    (pd),
        .start (start),
        .code  (code),
        .eoc   (eoc),
        .ready (ready)
    );

    wire model_track    = dut.controller.track;
    wire model_rst_ramp = dut.controller.rst_ramp;

    int releases = 0;
    always @(negedge model_rst_ramp) releases++;

    // ------------------------------------------------------------------------
    // Bare controller, comparator driven here
    // ------------------------------------------------------------------------
    logic       bare_pd    = 1'b1;
    logic       bare_start = 1'b0;
    logic       bare_cmp   = 1'b0;
    logic       bare_track;
    logic       bare_rst_ramp;
    logic [9:0] bare_code;
    logic       bare_eoc;
    logic       bare_ready;

    adc_ctrl bare (
        .clk      (clk),
        .pd       (bare_pd),
        .start    (bare_start),
        .cmp      (bare_cmp),
        .track    (bare_track),
        .rst_ramp (bare_rst_ramp),
        .code     (bare_code),
        .eoc      (bare_eoc),
        .ready    (bare_ready)
    );

    // ------------------------------------------------------------------------
    // Results
    // ------------------------------------------------------------------------
    int failures = 0;

    task automatic report(input string name, input bit ok, input string detail);
        if (ok) $display("pass  %-26s %s", name, detail);
        else    $display("FAIL  %-26s %s", name, detail);
        if (!ok) failures++;
    endtask

    // Whole clock periods from the release to the comparator's output edge,
    // which is what the controller counts once its latency is taken off. A
    // held level at or below the ramp's start has tripped the comparator
    // before the release and reads 0.
    function automatic int expected_code(input real level);
        real slope_v_per_ns;
        real trip_ns;
        int  periods;
        slope_v_per_ns = (dut.SLOPE_V_PER_US - dut.DROOP_V_PER_US) * 1e-3;
        trip_ns = (level + dut.PEDESTAL_V + dut.OFFSET_V - dut.VLOW_V - dut.START_V) / slope_v_per_ns;
        if (trip_ns <= 0.0) return 0;
        periods = $rtoi((trip_ns + dut.DELAY_NS) / CLOCK_NS);
        return (periods > FULL_SCALE) ? FULL_SCALE : periods;
    endfunction

    function automatic bit agrees(input int result, input int expected);
        return result >= 0 && result <= expected + TOLERANCE && result >= expected - TOLERANCE;
    endfunction

    function automatic real lsb_v();
        return dut.SLOPE_V_PER_US * 1e-3 * CLOCK_NS;
    endfunction

    // ------------------------------------------------------------------------
    // Model stimulus
    // ------------------------------------------------------------------------
    task automatic clocks(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic pulse_start(input int width);
        @(negedge clk) start = 1'b1;
        clocks(width);
        start = 1'b0;
    endtask

    task automatic power_down(input int width);
        @(negedge clk) pd = 1'b1;
        clocks(width);
    endtask

    // returns the clocks from PD low to ready, or -1
    task automatic wake_up(output int elapsed);
        @(negedge clk) pd = 1'b0;
        elapsed = 0;
        while (!ready && elapsed <= 2 * WAKE) begin
            @(posedge clk);
            #1 elapsed++;
        end
        if (!ready) elapsed = -1;
    endtask

    // waits for a release after the given count and then for eoc; -1 if none
    task automatic finish_conversion(input int prior, output int result);
        int waited;
        waited = 0;
        while (releases == prior && waited < 10) begin
            @(posedge clk);
            #1 waited++;
        end
        result = -1;
        if (releases == prior) return;
        waited = 0;
        while (!eoc && waited < FULL_SCALE + 10) begin
            @(posedge clk);
            #1 waited++;
        end
        if (eoc) result = code;
    endtask

    task automatic convert(input real level, output int result);
        int prior;
        @(negedge clk) vin = level;
        clocks(TRACK + 4);
        prior = releases;
        pulse_start(3);
        finish_conversion(prior, result);
    endtask

    // ------------------------------------------------------------------------
    // Bare controller stimulus
    // ------------------------------------------------------------------------
    // cmp rises the given number of clocks and a half after the release, or
    // before the start when negative, or never when beyond full scale
    task automatic bare_convert(input int rise_clocks, output int result);
        int waited;
        @(negedge clk) bare_cmp = (rise_clocks < 0);
        clocks(TRACK + 4);
        bare_start = 1'b1;
        waited = 0;
        while (bare_rst_ramp && waited < 10) begin
            @(negedge clk);
            waited++;
        end
        bare_start = 1'b0;
        result = -1;
        if (bare_rst_ramp) return;
        if (rise_clocks >= 0 && rise_clocks <= FULL_SCALE + 4) begin
            clocks(rise_clocks);
            #(CLOCK_NS / 2) bare_cmp = 1'b1;
        end
        waited = 0;
        while (!bare_eoc && waited < FULL_SCALE + 10) begin
            @(posedge clk);
            #1 waited++;
        end
        if (bare_eoc) result = bare_code;
        @(negedge clk) bare_cmp = 1'b0;
    endtask

    // ------------------------------------------------------------------------
    // Garbage in every controller register
    // ------------------------------------------------------------------------
    // Icarus's $deposit, because the state register is an enum and a plain
    // force would need its type.
    task automatic scramble();
        $deposit(dut.controller.state,        2'($urandom));
        $deposit(dut.controller.wake_count,   8'($urandom));
        $deposit(dut.controller.track_count,  5'($urandom));
        $deposit(dut.controller.count,       11'($urandom));
        $deposit(dut.controller.start_sync,   3'($urandom));
        $deposit(dut.controller.cmp_sync,     2'($urandom));
        $deposit(dut.controller.track,        1'($urandom));
        $deposit(dut.controller.rst_ramp,     1'($urandom));
        $deposit(dut.controller.code,        10'($urandom));
        $deposit(dut.controller.eoc,          1'($urandom));
        $deposit(dut.controller.ready,        1'($urandom));
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    initial begin
        int  result, expected, elapsed, prior, worst, misses, low, high, held, difference;
        real level;
        real levels [$];
        bit  ok;

        $display("model: slope %.4g V/us, low end %.4g V, pedestal %.3g V, delay %.4g ns, noise %.3g V",
                 dut.SLOPE_V_PER_US, dut.VLOW_V, dut.PEDESTAL_V, dut.DELAY_NS, dut.NOISE_V);

        // first wake-up
        clocks(5);
        wake_up(elapsed);
        report("wake_up", elapsed == WAKE,
               $sformatf("ready %0d clocks after PD low, expected %0d", elapsed, WAKE));

        // low end point
        convert(dut.VLOW_V, result);
        report("low_end", result == 0,
               $sformatf("%.4f V reads %0d, expected 0", dut.VLOW_V, result));

        convert(dut.VLOW_V - 0.05, result);
        report("below_low_end", result == 0,
               $sformatf("%.4f V reads %0d, expected 0", dut.VLOW_V - 0.05, result));

        // sweep: the span in 50 mV steps, then quarter counts near the low end
        for (int step = 0; step <= 16; step++)
            levels.push_back(dut.VLOW_V + 0.05 * step + 0.37 * lsb_v());
        for (int step = 0; step <= 16; step++)
            levels.push_back(dut.VLOW_V + (0.25 * step + 0.1) * lsb_v());
        worst  = 0;
        misses = 0;
        foreach (levels[i]) begin
            convert(levels[i], result);
            expected   = expected_code(levels[i]);
            difference = (result > expected) ? result - expected : expected - result;
            if (result >= 0 && difference > worst) worst = difference;
            if (!agrees(result, expected)) begin
                misses++;
                $display("      %.5f V reads %0d, expected %0d", levels[i], result, expected);
            end
        end
        report("sweep", misses == 0,
               $sformatf("%0d inputs, %0d outside %0d count, worst %0d",
                         levels.size(), misses, TOLERANCE, worst));

        // start while waking
        power_down(5);
        prior = releases;
        @(negedge clk) pd = 1'b0;
        clocks(50);
        pulse_start(3);
        clocks(WAKE);
        report("start_while_waking", releases == prior && ready && !eoc,
               $sformatf("%0d conversions, ready %b, eoc %b, expected 0, 1, 0",
                         releases - prior, ready, eoc));

        // start while converting
        level    = 0.5;
        expected = expected_code(level);
        @(negedge clk) vin = level;
        clocks(TRACK + 4);
        prior = releases;
        pulse_start(3);
        clocks(100);
        pulse_start(3);
        finish_conversion(prior, result);
        clocks(2 * TRACK + 50);
        report("start_while_converting", releases == prior + 1 && agrees(result, expected),
               $sformatf("%0d conversions reading %0d, expected 1 reading %0d",
                         releases - prior, result, expected));

        // start inside the track window
        level = 0.15;
        convert(level, result);
        prior = releases;
        clocks(3);
        pulse_start(2);
        clocks(100);
        ok = (releases == prior);
        convert(level, result);
        report("start_in_track_window", ok && releases == prior + 1 && agrees(result, expected_code(level)),
               $sformatf("edge in window %0s, next start reads %0d, expected %0d",
                         ok ? "ignored" : "taken", result, expected_code(level)));

        // power-down in the middle of a conversion
        level = 0.6;
        @(negedge clk) vin = level;
        clocks(TRACK + 4);
        pulse_start(3);
        clocks(200);
        @(negedge clk) pd = 1'b1;
        #1 ok = (eoc === 1'b0 && ready === 1'b0 && model_rst_ramp === 1'b1 && model_track === 1'b1);
        for (int i = 0; i < 50; i++) begin
            @(posedge clk);
            #1 ok &= (eoc === 1'b0 && ready === 1'b0 && model_rst_ramp === 1'b1 && model_track === 1'b1);
        end
        report("power_down_converting", ok, "eoc and ready low, ramp reset and tracking for 50 clocks");

        // second conversion after power-down
        wake_up(elapsed);
        convert(0.4, result);
        expected = expected_code(0.4);
        report("convert_after_wake", elapsed == WAKE && agrees(result, expected),
               $sformatf("ready after %0d clocks, 0.4 V reads %0d, expected %0d and %0d",
                         elapsed, result, WAKE, expected));

        // one-clock start
        level = 0.3;
        @(negedge clk) vin = level;
        clocks(TRACK + 4);
        prior = releases;
        pulse_start(1);
        finish_conversion(prior, result);
        clocks(2 * TRACK + 50);
        report("one_clock_start", releases == prior + 1 && agrees(result, expected_code(level)),
               $sformatf("%0d conversions reading %0d, expected 1 reading %0d",
                         releases - prior, result, expected_code(level)));

        // start held through several conversion times
        level = 0.12;
        @(negedge clk) vin = level;
        clocks(TRACK + 4);
        prior = releases;
        @(negedge clk) start = 1'b1;
        clocks(3000);
        @(negedge clk) start = 1'b0;
        clocks(100);
        held = releases - prior;
        ok   = agrees(code, expected_code(level));
        prior = releases;
        convert(level, result);
        report("start_held", held == 1 && ok && releases == prior + 1,
               $sformatf("%0d conversions while held, %0d for the next edge, expected 1 and 1",
                         held, releases - prior));

        // recovery from garbage by a PD pulse
        misses = 0;
        for (int trial = 0; trial < TRIALS; trial++) begin
            @(negedge clk);
            scramble();
            clocks(1 + trial * 7 % 23);
            power_down(1);
            ok = (eoc === 1'b0 && ready === 1'b0 && model_rst_ramp === 1'b1 && model_track === 1'b1);
            wake_up(elapsed);
            level = dut.VLOW_V + 0.8 * $itor(trial) / $itor(TRIALS);
            convert(level, result);
            expected = expected_code(level);
            if (!ok || elapsed != WAKE || !agrees(result, expected)) begin
                misses++;
                $display("      trial %0d: reset %b, ready after %0d, reads %0d, expected %0d",
                         trial, ok, elapsed, result, expected);
            end
        end
        report("recovery_after_garbage", misses == 0,
               $sformatf("%0d of %0d scrambled states not recovered by a PD pulse", misses, TRIALS));

        // over range
        convert(1.8, result);
        report("over_range", result == FULL_SCALE && eoc === 1'b1,
               $sformatf("1.8 V reads %0d with eoc %b, expected %0d with eoc 1", result, eoc, FULL_SCALE));

        level = 0.35;
        convert(level, result);
        report("convert_after_over_range", agrees(result, expected_code(level)),
               $sformatf("%.2f V reads %0d, expected %0d", level, result, expected_code(level)));

        // bare controller: comparator already high, never high, rising late
        clocks(2);
        @(negedge clk) bare_pd = 1'b0;
        clocks(WAKE + 2);
        bare_convert(-1, result);
        report("cmp_high_before_start", result == 0,
               $sformatf("reads %0d, expected 0", result));

        bare_convert(FULL_SCALE + 100, result);
        report("cmp_never_high", result == FULL_SCALE && bare_eoc === 1'b1,
               $sformatf("reads %0d with eoc %b, expected %0d with eoc 1", result, bare_eoc, FULL_SCALE));

        ok   = 1'b1;
        low  = FULL_SCALE;
        high = 0;
        for (int rise = 0; rise <= 3; rise++) begin
            bare_convert(rise, result);
            ok &= (result == rise);
            if (result < low)  low  = result;
            if (result > high) high = result;
        end
        report("cmp_rising_after_release", ok,
               $sformatf("rises 0.5 to 3.5 clocks after release read %0d to %0d, expected 0 to 3", low, high));

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #50ms;
        $fatal(1, "adc_ctrl_tb: timed out");
    end

endmodule
