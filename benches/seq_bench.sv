// =============================================================================
// seq_bench.sv  Self-checking sequencer testbench around the model
// =============================================================================

`timescale 1ns / 1ps

module seq_bench;

    // -------------------------------------------------------------------------
    // Settings
    // -------------------------------------------------------------------------

    localparam real PERIOD_NS      = 100.0;
    localparam real SETTLE_NS      = 0.01;
    localparam real OUT_TOLERANCE  = 1.0e-3;
    localparam int  CYCLE_LIMIT    = 1500;
    localparam int  CAPTURES_WHOLE = 6;

    localparam int  CYCLE_PRECHARGE = 1;
    localparam int  CYCLE_RELEASE   = 2;
    localparam int  CYCLE_FIRE      = 3;
    localparam int  CYCLE_DISARM    = 4;
    localparam int  CYCLE_PARK      = 5;
    localparam int  CYCLE_READ      = 6;
    localparam int  CYCLE_LAST      = 85;
    localparam int  CELL_CYCLES     = 5;
    localparam int  CELLS           = 16;
    localparam real SAMPLE_NS       = 200.0;

    // -------------------------------------------------------------------------
    // Macro
    // -------------------------------------------------------------------------

    real  avdd   = 1.8;
    real  avss   = 0.0;
    real  dvdd   = 1.8;
    real  dvss   = 0.0;
    real  vprobe = 1.8;
    real  ibias  = 10e-6;
    real  out;

    logic clk = 1'b0;
    logic rst_n;
    logic start;
    logic range_select;
    logic sample;
    logic busy;

    bucket_scope dut (
        .AVDD   (avdd),
        .AVSS   (avss),
        .DVDD   (dvdd),
        .DVSS   (dvss),
        .VPROBE (vprobe),
        .IBIAS  (ibias),
        .OUT    (out),
        .CLK    (clk),
        .RST_N  (rst_n),
        .START  (start),
        .RANGE  (range_select),
        .SAMPLE (sample),
        .BUSY   (busy)
    );

    wire        busy_a    = dut.u_sequencer.busy_a;
    wire        sink_en   = dut.u_sequencer.sink_en;
    wire        arm       = dut.u_sequencer.arm;
    wire        open      = dut.u_sequencer.open;
    wire        discharge = dut.u_sequencer.discharge;
    wire        precharge = dut.u_sequencer.precharge;
    wire        refbus    = dut.u_sequencer.refbus;
    wire        fire      = dut.u_sequencer.fire;
    wire        clamp     = dut.u_sequencer.clamp;
    wire        range_r2  = dut.u_sequencer.range_r2;
    wire        park      = dut.u_sequencer.park;
    wire [15:0] mux       = dut.u_sequencer.mux;
    wire [15:0] resample  = dut.u_sequencer.resample;

    always #(PERIOD_NS / 2) clk = ~clk;

    // -------------------------------------------------------------------------
    // State and failures
    // -------------------------------------------------------------------------

    // Expected state, written from the operating table alone, with -1 for idle
    int   expected_cycle  = -1;
    logic expected_range  = 1'b0;
    logic expected_sample = 1'b0;
    logic expected_open   = 1'b0;
    logic expected_sink   = 1'b0;
    int   capture_count   = 0;
    int   captures_whole  = 0;

    int failures = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL %10.2f ns  capture %0d %s: %s", $realtime, capture_count,
                 describe(expected_cycle), what);
    endtask

    // -------------------------------------------------------------------------
    // Parameter files
    // -------------------------------------------------------------------------

    real rest_v  [2];
    real quiet_v [2][CELLS];

    task automatic load(input int range_index, input string plusarg);
        string path, line, key;
        int    handle, k, count, channels;
        real   open_ns, hold_ns, tau_ns, gain, level;

        if (!$value$plusargs({plusarg, "=%s"}, path))
            $fatal(1, "seq_bench: +%s=PATH is not given", plusarg);
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "seq_bench: cannot read %s", path);

        channels = 0;
        rest_v[range_index] = -1.0;
        while ($fgets(line, handle)) begin
            if ($sscanf(line, "%s", key) != 1)
                continue;
            if (key == "curve") begin
                if ($sscanf(line, "%s %f", key, rest_v[range_index]) != 2)
                    $fatal(1, "seq_bench: %s: curve line unreadable", path);
            end else if (key == "channel") begin
                count = $sscanf(line, "%s %d %f %f %f %f %f", key, k, open_ns, hold_ns,
                                tau_ns, gain, level);
                if (count != 7 || k < 0 || k >= CELLS)
                    $fatal(1, "seq_bench: %s: channel line unreadable", path);
                quiet_v[range_index][k] = level;
                channels++;
            end
        end
        $fclose(handle);
        if (channels != CELLS || rest_v[range_index] < 0.0)
            $fatal(1, "seq_bench: %s: %0d channel lines or no curve", path, channels);
    endtask

    initial begin
        load(0, "bucket_scope_r1");
        load(1, "bucket_scope_r2");
    end

    // -------------------------------------------------------------------------
    // Expected sequence
    // -------------------------------------------------------------------------

    function automatic bit reading(input int cycle);
        return cycle >= CYCLE_READ && cycle <= CYCLE_LAST;
    endfunction

    function automatic int cell_of(input int cycle);
        return (cycle - CYCLE_READ) / CELL_CYCLES;
    endfunction

    function automatic int phase_of(input int cycle);
        return (cycle - CYCLE_READ) % CELL_CYCLES;
    endfunction

    function automatic string describe(input int cycle);
        if (cycle < 0)
            return "idle";
        if (!reading(cycle))
            return $sformatf("cycle %0d", cycle);
        return $sformatf("cycle %0d (cell %0d phase %0d)", cycle, cell_of(cycle), phase_of(cycle));
    endfunction

    function automatic logic [15:0] expected_mux(input int cycle);
        logic [15:0] lines = '0;
        if (reading(cycle))
            lines[cell_of(cycle)] = 1'b1;
        return lines;
    endfunction

    function automatic logic [15:0] expected_resample(input int cycle);
        logic [15:0] lines = '0;
        if (cycle == 0)
            lines = '1;
        else if (reading(cycle) && phase_of(cycle) == 2)
            lines[cell_of(cycle)] = 1'b1;
        return lines;
    endfunction

    function automatic logic expected_clamp(input int cycle);
        return !(reading(cycle) && phase_of(cycle) >= 1);
    endfunction

    task automatic advance;
        if (expected_cycle < 0) begin
            if (start === 1'b1) begin
                expected_cycle = 0;
                expected_range = range_select;
                capture_count++;
            end
        end else if (expected_cycle == CYCLE_LAST) begin
            expected_cycle = -1;
            captures_whole++;
        end else begin
            expected_cycle++;
        end
    endtask

    // -------------------------------------------------------------------------
    // Cycle-by-cycle comparison
    // -------------------------------------------------------------------------

    task automatic compare(input string name, input logic [15:0] seen, input logic [15:0] wanted);
        if (seen === wanted)
            return;
        if (name == "MUX" || name == "RESAMPLE")
            fail($sformatf("%s is %h, expected %h", name, seen, wanted));
        else
            fail($sformatf("%s is %0h, expected %0h", name, seen, wanted));
    endtask

    task automatic compare_all;
        int c = expected_cycle;
        compare("BUSY",      busy,      c >= 0);
        compare("BUSY_A",    busy_a,    c >= 0);
        compare("SINK_EN",   sink_en,   expected_sink);
        compare("ARM",       arm,       c >= CYCLE_PRECHARGE && c < CYCLE_PARK);
        compare("OPEN",      open,      expected_open);
        compare("DISCHARGE", discharge, c == 0 || c >= CYCLE_DISARM);
        compare("PRECHARGE", precharge, c == CYCLE_PRECHARGE);
        compare("REFBUS",    refbus,    c == 0 || c >= CYCLE_PARK);
        compare("FIRE",      fire,      c == CYCLE_FIRE);
        compare("CLAMP",     clamp,     expected_clamp(c));
        compare("RANGE_R2",  range_r2,  expected_range);
        compare("PARK",      park,      c >= 0 && c < CYCLE_READ);
        compare("MUX",       mux,       expected_mux(c));
        compare("RESAMPLE",  resample,  expected_resample(c));
        compare("SAMPLE",    sample,    expected_sample);
    endtask

    // OUT must have come to rest by the end of every half cycle with the clamp on.
    task automatic check_rest;
        if (expected_clamp(expected_cycle) && !(out >= rest_v[expected_range] - OUT_TOLERANCE &&
                                                 out <= rest_v[expected_range] + OUT_TOLERANCE))
            fail($sformatf("OUT %.4f V with the clamp on, expected %.4f V", out, rest_v[expected_range]));
    endtask

    // One process per edge keeps the order fixed: OUT at rest over the half
    // cycle that ends, then the new expected state, then the comparison once
    // the lines have settled. Stimulus changes 20 ns after the rising edge.
    real read_end_ns = -1.0;

    always @(clk) begin
        bit was_reading;

        was_reading = reading(expected_cycle);
        if ($realtime > 0)
            check_rest();
        if (clk === 1'b1 && rst_n === 1'b1)
            advance();
        if (clk === 1'b0) begin
            expected_sample = rst_n === 1'b1 && reading(expected_cycle) &&
                              (phase_of(expected_cycle) == 2 || phase_of(expected_cycle) == 3);
            expected_open   = rst_n === 1'b1 && expected_cycle == CYCLE_RELEASE;
            expected_sink   = rst_n === 1'b1 && (expected_cycle == CYCLE_PRECHARGE ||
                                                 expected_cycle == CYCLE_RELEASE);
        end
        if (was_reading && !reading(expected_cycle))
            read_end_ns = $realtime;
        #1 compare_all();
    end

    always @(negedge rst_n) begin
        if (reading(expected_cycle))
            read_end_ns = $realtime;
        expected_cycle  = -1;
        expected_range  = 1'b0;
        expected_sample = 1'b0;
        expected_open   = 1'b0;
        expected_sink   = 1'b0;
        #1 compare_all();
    end

    // -------------------------------------------------------------------------
    // Monitors
    // -------------------------------------------------------------------------

    // Each monitor looks at the lines once they have settled after an edge,
    // so lines that change together on one edge are judged together.
    logic        last_clamp    = 1'b1;
    logic        last_sample   = 1'b0;
    logic        last_busy     = 1'b0;
    logic [15:0] last_mux      = '0;
    logic [15:0] last_resample = '0;
    real         clamp_open_ns   = -1.0;
    real         sample_rise_ns  = -1.0;
    real         sample_fall_ns  = -1.0;
    real         clk_fall_ns     = -1.0;
    real         select_ns [CELLS];
    int          pulses          = 0;
    bit          interrupted     = 1'b0;

    bit          fire_fell       = 1'b0;
    logic        last_fire       = 1'b0;

    always @(negedge clk)
        clk_fall_ns = $realtime;

    always @(negedge rst_n)
        interrupted = 1'b1;

    always @(busy or busy_a or sink_en or arm or open or discharge or precharge or refbus or fire or
             clamp or park or mux or resample or sample) begin : settle
        real changed_ns;
        changed_ns = $realtime;
        #(SETTLE_NS);
        monitor(changed_ns);
    end

    function automatic bit same_time(input real a, input real b);
        return a - b < 0.0005 && b - a < 0.0005;
    endfunction

    task automatic monitor(input real now);
        logic [15:0] selected;
        logic [15:0] resampled;

        // Exclusive lines
        if (sink_en === 1'b1 && refbus === 1'b1)
            fail("SINK_EN and REFBUS on together");
        if (precharge === 1'b1 && discharge === 1'b1)
            fail("PRECHARGE and DISCHARGE on together");
        if (fire === 1'b1 && arm !== 1'b1)
            fail("FIRE with the delay line not armed");
        if (open === 1'b1 && (arm !== 1'b1 || sink_en !== 1'b1))
            fail("OPEN with the delay line not armed or the sink off");
        if (open === 1'b1 && (refbus === 1'b1 || discharge === 1'b1 || precharge === 1'b1))
            fail("OPEN with refbus, discharge or precharge on");
        if (sink_en === 1'b1 && discharge === 1'b1)
            fail("SINK_EN with N1 discharged");
        if ($countones(mux) > 1)
            fail($sformatf("MUX %h selects more than one cell", mux));
        if (resample !== '0 && resample !== '1 && !(resample === mux && $countones(mux) == 1))
            fail($sformatf("RESAMPLE %h is not the selected cell (MUX %h)", resample, mux));
        if (resample === '1 && mux !== '0)
            fail("every cell re-sampled with a cell selected");
        if (busy_a !== busy)
            fail("BUSY_A differs from BUSY");
        if (busy === 1'b0 && ({sink_en, arm, open, discharge, precharge, refbus, fire, park} !== '0 ||
                               mux !== '0 || resample !== '0 || clamp !== 1'b1 || sample !== 1'b0))
            fail("a line is active or the clamp is open while BUSY is low");
        if (sample === 1'b1 && (clamp !== 1'b0 || $countones(mux) != 1))
            fail("SAMPLE high with no cell selected or the clamp on");

        // OPEN must be low before FIRE falls, so no cell opens on the returning taps
        fire_fell = fire !== 1'b1 && last_fire === 1'b1 && rst_n === 1'b1;
        if (open === 1'b1 && fire_fell)
            fail("OPEN still high when FIRE fell");
        last_fire = fire;

        // Cell selection and clamp order
        selected = mux & ~last_mux;
        for (int k = 0; k < CELLS; k++)
            if (selected[k])
                select_ns[k] = now;
        if (clamp === 1'b0 && last_clamp === 1'b1)
            clamp_open_ns = now;
        resampled = resample & ~last_resample;
        if (resample !== '1)
            for (int k = 0; k < CELLS; k++)
                if (resampled[k] && !(clamp === 1'b0 && clamp_open_ns < now &&
                                      clamp_open_ns >= select_ns[k]))
                    fail($sformatf("RESAMPLE[%0d] rose before the clamp opened", k));
        if (clamp === 1'b1 && last_clamp === 1'b0 && rst_n === 1'b1) begin
            if (last_resample !== '0)
                fail("clamp closed during a re-sample");
            if (!same_time(now - sample_fall_ns, PERIOD_NS / 2))
                fail($sformatf("clamp closed %.2f ns after the SAMPLE fall, expected %.2f ns",
                               now - sample_fall_ns, PERIOD_NS / 2));
        end

        // SAMPLE edges
        if (sample === 1'b1 && last_sample !== 1'b1) begin
            pulses++;
            sample_rise_ns = now;
            if (!same_time(now, clk_fall_ns))
                fail("SAMPLE rose away from a falling clock edge");
        end
        if (sample !== 1'b1 && last_sample === 1'b1 && rst_n === 1'b1) begin
            sample_fall_ns = now;
            if (!same_time(now, clk_fall_ns))
                fail("SAMPLE fell away from a falling clock edge");
            if (!same_time(now - sample_rise_ns, SAMPLE_NS))
                fail($sformatf("SAMPLE high for %.2f ns", now - sample_rise_ns));
        end

        // Pulses per capture
        if (busy === 1'b1 && last_busy !== 1'b1) begin
            pulses      = 0;
            interrupted = 1'b0;
        end
        if (busy !== 1'b1 && last_busy === 1'b1 && !interrupted && pulses != CELLS)
            fail($sformatf("%0d SAMPLE pulses in one capture", pulses));

        last_clamp    = clamp;
        last_sample   = sample;
        last_busy     = busy;
        last_mux      = mux;
        last_resample = resample;
    endtask

    // The ADC reads OUT at the SAMPLE fall, which must show the cell being read.
    always @(negedge sample)
        if (rst_n === 1'b1 && reading(expected_cycle)) begin : adc
            real wanted;
            wanted = quiet_v[expected_range][cell_of(expected_cycle)];
            if (!(out >= wanted - OUT_TOLERANCE && out <= wanted + OUT_TOLERANCE))
                fail($sformatf("OUT %.4f V at the SAMPLE fall, expected %.4f V for cell %0d",
                               out, wanted, cell_of(expected_cycle)));
        end

    // OUT may move only while a cell is read. It is given the half cycle after
    // the edge or reset that ends a read to return to rest, as check_rest does.
    always @(out)
        if ($realtime > 0 && !reading(expected_cycle) &&
            !($realtime >= read_end_ns && $realtime < read_end_ns + PERIOD_NS / 2))
            fail($sformatf("OUT moved to %.4f V outside a read", out));

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------

    int clock_count = 0;

    always @(posedge clk) begin
        clock_count++;
        if (clock_count > CYCLE_LIMIT)
            $fatal(1, "seq_bench: time-out after %0d clock cycles", CYCLE_LIMIT);
    end

    task automatic step(input int cycles);
        repeat (cycles) @(posedge clk);
        #20;
    endtask

    task automatic launch(input logic range_value);
        range_select = range_value;
        start        = 1'b1;
        step(1);
        start        = 1'b0;
    endtask

    // Steps to the given cycle of the running capture, 20 ns after its edge.
    task automatic run_to(input int cycle);
        while (expected_cycle != cycle)
            step(1);
    endtask

    task automatic start_while_busy(input int cycle);
        run_to(cycle);
        start        = 1'b1;
        range_select = ~expected_range;
        step(1);
        start        = 1'b0;
    endtask

    task automatic after_busy;
        @(negedge busy);
        #20;
    endtask

    initial begin
        // Power-up, RST_N falling at time 0 after every process has started
        #0;
        rst_n        = 1'b0;
        start        = 1'b0;
        range_select = 1'b0;
        step(3);
        rst_n = 1'b1;
        step(3);

        // Range 1, then range 2 with START while BUSY
        launch(1'b0);
        after_busy();
        step(2);
        launch(1'b1);
        start_while_busy(0);
        start_while_busy(CYCLE_FIRE);
        start_while_busy(40);
        start_while_busy(CYCLE_LAST);

        // Back to back on both ranges, the first 20 ns after BUSY fell
        launch(1'b0);
        after_busy();
        launch(1'b1);
        after_busy();
        step(2);

        // Reset with SAMPLE high in the read of cell 8, then a whole capture
        launch(1'b0);
        run_to(CYCLE_READ + 8 * CELL_CYCLES + 2);
        #50;
        rst_n = 1'b0;
        step(3);
        rst_n = 1'b1;
        step(3);
        launch(1'b1);
        after_busy();
        step(2);

        // Reset with FIRE high, START held across the release
        launch(1'b1);
        run_to(CYCLE_FIRE);
        #10;
        rst_n        = 1'b0;
        start        = 1'b1;
        range_select = 1'b0;
        step(2);
        rst_n = 1'b1;
        step(1);
        start = 1'b0;
        after_busy();
        step(3);

        if (captures_whole != CAPTURES_WHOLE)
            fail($sformatf("%0d whole captures run, expected %0d", captures_whole, CAPTURES_WHOLE));
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
