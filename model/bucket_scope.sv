// =============================================================================
// bucket_scope.sv  Real-number model of the capture macro
// =============================================================================

`timescale 1ns / 1fs

module bucket_scope (
    input  real  AVDD,
    input  real  AVSS,
    input  real  DVDD,
    input  real  DVSS,
    input  real  VPROBE,
    input  real  IBIAS,
    output real  OUT,

    input  logic CLK,
    input  logic RST_N,
    input  logic START,
    input  logic RANGE,
    output logic SAMPLE,
    output logic BUSY
);

    // -------------------------------------------------------------------------
    // Limits
    // -------------------------------------------------------------------------

    localparam int  CHANNELS     = 16;
    localparam real STEP_NS      = 0.001;
    localparam real SUPPLY_MIN_V = 1.62;
    localparam real SUPPLY_MAX_V = 1.98;
    // Every hold instant scales with IBIAS, and the parameter files hold the
    // instants of 10 uA, so IBIAS must lie within 2 % of it (strobe_bias bench).
    localparam real IBIAS_A      = 10e-6;
    localparam real IBIAS_SPREAD = 0.02;

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------

    logic        busy_a, sink_en, arm, open, discharge, precharge, refbus;
    logic        fire, clamp, range_r2, park;
    logic [15:0] mux, resample;

    sequencer u_sequencer (
        .clk       (CLK),
        .rst_n     (RST_N),
        .start     (START),
        .range_sel (RANGE),
        .busy      (BUSY),
        .sample    (SAMPLE),
        .busy_a    (busy_a),
        .sink_en   (sink_en),
        .arm       (arm),
        .open      (open),
        .discharge (discharge),
        .precharge (precharge),
        .refbus    (refbus),
        .fire      (fire),
        .clamp     (clamp),
        .range_r2  (range_r2),
        .park      (park),
        .mux       (mux),
        .resample  (resample)
    );

    // -------------------------------------------------------------------------
    // Corner parameters, index 0 for range 1 and 1 for range 2
    // -------------------------------------------------------------------------

    logic  loaded      [0:1];
    string corner      [0:1];
    real   vrail       [0:1];
    real   reset_v     [0:1];
    real   curve       [0:1][0:3];
    real   open_ns     [0:1][0:CHANNELS-1];
    real   hold_ns     [0:1][0:CHANNELS-1];
    real   tau_ns      [0:1][0:CHANNELS-1];
    real   gain        [0:1][0:CHANNELS-1];
    real   quiet_out_v [0:1][0:CHANNELS-1];

    function automatic logic finite(input real value);
        return value == value && value < 1e300 && value > -1e300;
    endfunction

    function automatic string uncommented(input string line);
        for (int i = 0; i < line.len(); i++)
            if (line[i] == "#")
                return line.substr(0, i - 1);
        return line;
    endfunction

    task automatic load(input int index, input string path);
        int    fd, fields, number, range_read, k;
        string line, key, name, extra;
        real   value [0:4];
        logic  seen_corner, seen_range, seen_vrail, seen_reset, seen_curve;
        logic  seen_channel [0:CHANNELS-1];

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "%s: cannot open the range %0d parameters", path, index + 1);
        {seen_corner, seen_range, seen_vrail, seen_reset, seen_curve} = '0;
        for (k = 0; k < CHANNELS; k++)
            seen_channel[k] = 1'b0;

        // Records
        number = 0;
        while ($fgets(line, fd) != 0) begin
            number++;
            line = uncommented(line);
            if ($sscanf(line, "%s", key) <= 0)
                continue;

            if (key == "corner") begin
                fields = $sscanf(line, "%s %s %s", key, name, extra);
                if (fields != 2 || seen_corner)
                    $fatal(1, "%s:%0d: bad or repeated corner record", path, number);
                corner[index] = name;
                seen_corner = 1'b1;
            end else if (key == "range") begin
                fields = $sscanf(line, "%s %d %s", key, range_read, extra);
                if (fields != 2 || seen_range)
                    $fatal(1, "%s:%0d: bad or repeated range record", path, number);
                if (range_read != index + 1)
                    $fatal(1, "%s:%0d: range %0d given as +bucket_scope_r%0d",
                           path, number, range_read, index + 1);
                seen_range = 1'b1;
            end else if (key == "vrail" || key == "reset") begin
                fields = $sscanf(line, "%s %f %s", key, value[0], extra);
                if (fields != 2 || !finite(value[0]) ||
                    (key == "vrail" ? seen_vrail : seen_reset))
                    $fatal(1, "%s:%0d: bad or repeated %s record", path, number, key);
                if (key == "vrail") begin
                    vrail[index] = value[0];
                    seen_vrail = 1'b1;
                end else begin
                    reset_v[index] = value[0];
                    seen_reset = 1'b1;
                end
            end else if (key == "curve") begin
                fields = $sscanf(line, "%s %f %f %f %f %s", key,
                                 value[0], value[1], value[2], value[3], extra);
                if (fields != 5 || seen_curve)
                    $fatal(1, "%s:%0d: bad or repeated curve record", path, number);
                for (int n = 0; n < 4; n++) begin
                    if (!finite(value[n]))
                        $fatal(1, "%s:%0d: curve c%0d is not finite", path, number, n);
                    curve[index][n] = value[n];
                end
                seen_curve = 1'b1;
            end else if (key == "channel") begin
                fields = $sscanf(line, "%s %d %f %f %f %f %f %s", key, k,
                                 value[0], value[1], value[2], value[3], value[4], extra);
                if (fields != 7 || k < 0 || k >= CHANNELS)
                    $fatal(1, "%s:%0d: bad channel record", path, number);
                if (seen_channel[k])
                    $fatal(1, "%s:%0d: channel %0d repeated", path, number, k);
                for (int n = 0; n < 5; n++)
                    if (!finite(value[n]))
                        $fatal(1, "%s:%0d: channel %0d holds a value that is not finite",
                               path, number, k);
                if (value[0] >= value[1] || value[1] <= 0.0)
                    $fatal(1, "%s:%0d: channel %0d opens at %g ns and holds at %g ns after FIRE",
                           path, number, k, value[0], value[1]);
                if (value[2] <= 0.0)
                    $fatal(1, "%s:%0d: channel %0d tau %g ns is not positive",
                           path, number, k, value[2]);
                open_ns[index][k]     = value[0];
                hold_ns[index][k]     = value[1];
                tau_ns[index][k]      = value[2];
                gain[index][k]        = value[3];
                quiet_out_v[index][k] = value[4];
                seen_channel[k]       = 1'b1;
            end else begin
                $fatal(1, "%s:%0d: unknown record '%s'", path, number, key);
            end
        end
        $fclose(fd);

        // Completeness
        if (!seen_corner) $fatal(1, "%s: no corner record", path);
        if (!seen_range)  $fatal(1, "%s: no range record", path);
        if (!seen_vrail)  $fatal(1, "%s: no vrail record", path);
        if (!seen_reset)  $fatal(1, "%s: no reset record", path);
        if (!seen_curve)  $fatal(1, "%s: no curve record", path);
        for (k = 0; k < CHANNELS; k++)
            if (!seen_channel[k])
                $fatal(1, "%s: no record for channel %0d", path, k);
        loaded[index] = 1'b1;
        $display("bucket_scope: range %0d parameters of corner %s from %s",
                 index + 1, corner[index], path);
    endtask

    // OUT takes its first level once the files are read
    logic ready = 1'b0;

    initial begin
        string path;

        loaded[0] = 1'b0;
        loaded[1] = 1'b0;
        if ($value$plusargs("bucket_scope_r1=%s", path))
            load(0, path);
        if ($value$plusargs("bucket_scope_r2=%s", path))
            load(1, path);
        ready = 1'b1;
    end

    // -------------------------------------------------------------------------
    // Capture conditions
    // -------------------------------------------------------------------------

    // Judged once at each BUSY rise and held until the next, so OUT never
    // glitches on the BUSY edge itself
    logic capture_ok = 1'b1;

    function automatic logic supply_ok(input real volts);
        return volts >= SUPPLY_MIN_V && volts <= SUPPLY_MAX_V;
    endfunction

    always @(posedge BUSY) begin
        capture_ok = supply_ok(AVDD - AVSS) && supply_ok(DVDD - DVSS) &&
                     IBIAS >= IBIAS_A * (1.0 - IBIAS_SPREAD) &&
                     IBIAS <= IBIAS_A * (1.0 + IBIAS_SPREAD);
        if (!capture_ok)
            $warning("bucket_scope: AVDD %.3f V, DVDD %.3f V, IBIAS %.2f uA outside the operating range, so OUT stays at AVSS for this capture",
                     AVDD - AVSS, DVDD - DVSS, 1e6 * IBIAS);
    end

    // RANGE_R2 is read at FIRE, three cycles after it was latched, to avoid
    // racing the latch at the BUSY edge.
    always @(posedge fire)
        if (!loaded[range_r2])
            $error("bucket_scope: capture on range %0d without +bucket_scope_r%0d, so OUT stays at AVSS",
                   range_r2 + 1, range_r2 + 1);

    // -------------------------------------------------------------------------
    // Tracking, one single-pole filter a channel
    // -------------------------------------------------------------------------

    real held [0:CHANNELS-1];

    for (genvar k = 0; k < CHANNELS; k++) begin : channel
        always @(posedge fire) begin : capture
            int  index, steps;
            real t_open, t_hold, span, step_ns, decay, lag, earlier, latest, state;

            index = int'(range_r2);
            if (loaded[index] && capture_ok) begin
                // A cell that opened before FIRE has tracked the rail for many
                // time constants, so its filter starts at FIRE from the rail's
                // level there.
                t_open = $realtime + (open_ns[index][k] > 0.0 ? open_ns[index][k] : 0.0);
                t_hold = $realtime + hold_ns[index][k];
                span   = t_hold - t_open;

                // A span of whole steps must not gain one from rounding
                steps   = int'($ceil(span / STEP_NS - 1e-6));
                step_ns = span / steps;
                decay   = $exp(-step_ns / tau_ns[index][k]);

                #(t_open - $realtime);
                earlier = VPROBE - vrail[index];
                state   = open_ns[index][k] > 0.0 ? reset_v[index] : earlier;

                // Exact update for an input that is linear across each step
                for (int n = 1; n <= steps; n++) begin
                    #((n == steps ? t_hold : t_open + n * step_ns) - $realtime);
                    latest  = VPROBE - vrail[index];
                    lag     = tau_ns[index][k] * (latest - earlier) / step_ns;
                    state   = latest - lag + (state - earlier + lag) * decay;
                    earlier = latest;
                end
                held[k] = gain[index][k] * state;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Readout
    // -------------------------------------------------------------------------

    int          shown = -1;
    logic [15:0] resample_before = '0;

    function automatic real transfer(input int index, input real deviation);
        return curve[index][0] + deviation * (curve[index][1] +
               deviation * (curve[index][2] + deviation * curve[index][3]));
    endfunction

    always @(posedge clamp)
        shown = -1;

    always @(resample) begin
        for (int k = 0; k < CHANNELS; k++)
            if (resample[k] && !resample_before[k] && mux[k] && !clamp)
                shown = k;
        resample_before = resample;
    end

    real out_level;

    always @(shown, capture_ok, range_r2, AVSS, ready) begin : level
        int index;

        index = int'(range_r2);
        if (!loaded[index] || !capture_ok)
            out_level = AVSS;
        else if (shown < 0)
            out_level = curve[index][0];
        else
            out_level = quiet_out_v[index][shown] + transfer(index, held[shown]) - curve[index][0];
    end

    assign OUT = out_level;

endmodule
