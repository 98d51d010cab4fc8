// =============================================================================
// model_check.sv  Self-check of the bucket_scope model
// =============================================================================

`timescale 1ns / 1fs

module model_check;

    // -------------------------------------------------------------------------
    // Case figures, as in tests/cases/model_check_r1.txt and _r2.txt
    // -------------------------------------------------------------------------

    localparam int  CHANNELS    = 16;
    localparam real VRAIL_V     = 1.8;
    localparam real TOLERANCE_V = 50e-6;

    function automatic real c0_v(input int range_number);
        return range_number == 1 ? 0.9 : 0.91;
    endfunction

    function automatic real c1(input int range_number);
        return range_number == 1 ? 0.5 : 0.25;
    endfunction

    function automatic real reset_v(input int range_number);
        return range_number == 1 ? -0.02 : 0.01;
    endfunction

    function automatic real open_ns(input int k);
        return 1.5 + 0.5 * k;
    endfunction

    function automatic real hold_ns(input int k);
        return 3.0 + 0.5 * k;
    endfunction

    function automatic real tau_ns(input int range_number, input int k);
        return (range_number == 1 && k == 8) ? 0.5 : 0.15;
    endfunction

    function automatic real gain(input int range_number, input int k);
        if (range_number == 1)
            return k == 5 ? 1.25 : 1.0;
        return k == 12 ? 0.8 : 1.0;
    endfunction

    function automatic real quiet_out_v(input int range_number, input int k);
        return range_number == 1 ? 0.885 + 0.002 * k : 0.915 - 0.001 * k;
    endfunction

    // -------------------------------------------------------------------------
    // Captures
    // -------------------------------------------------------------------------

    typedef enum int {RAMP_R1, STEP_R1, RAMP_R2} shape_t;

    localparam int  CAPTURES   = 6;
    localparam real CAPTURE_NS = 9000.0;
    localparam real FIRE_NS    = 350.0;

    // Deviation ramps cross zero RAMP_ZERO ns after the FIRE edge
    localparam real RAMP_SLOPE_R1 = 0.05;
    localparam real RAMP_ZERO_R1  = 6.5;
    localparam real RAMP_SLOPE_R2 = -0.08;
    localparam real RAMP_ZERO_R2  = 7.0;

    // The step falls half a picosecond off the 1 ps grid on which the model
    // samples channels 0 to 15, so the model's linear update sees it at its
    // true instant.
    localparam real STEP_V        = 0.1;
    localparam real STEP_NS       = 6.2505;

    shape_t shape        [0:CAPTURES-1] = '{RAMP_R1, STEP_R1, RAMP_R2, RAMP_R1, RAMP_R1, RAMP_R1};
    real    avdd_v       [0:CAPTURES-1] = '{1.8, 1.8, 1.8, 1.55, 1.8, 1.8};
    real    ibias_a      [0:CAPTURES-1] = '{10e-6, 10e-6, 10e-6, 10e-6, 10.25e-6, 9.85e-6};

    function automatic int range_of(input int capture);
        return shape[capture] == RAMP_R2 ? 2 : 1;
    endfunction

    function automatic logic operating(input int capture);
        return avdd_v[capture] >= 1.62 && ibias_a[capture] >= 9.8e-6 && ibias_a[capture] <= 10.2e-6;
    endfunction

    function automatic real deviation(input shape_t form, input real u_ns);
        case (form)
            RAMP_R1: return RAMP_SLOPE_R1 * (u_ns - RAMP_ZERO_R1);
            RAMP_R2: return RAMP_SLOPE_R2 * (u_ns - RAMP_ZERO_R2);
            default: return u_ns >= STEP_NS ? STEP_V : 0.0;
        endcase
    endfunction

    // -------------------------------------------------------------------------
    // Closed-form answers
    // -------------------------------------------------------------------------

    // Single pole dy/du = (d - y)/tau from y = y0 at the opening u_o, read at
    // the hold u_h, with T = u_h - u_o.
    //   ramp d = s (u - u_z):  y = d(u_h) - s tau + (y0 - d(u_o) + s tau) e^(-T/tau)
    //   step d = D from u_s:   u_s <= u_o:  y = D + (y0 - D) e^(-T/tau)
    //                          u_s >= u_h:  y = y0 e^(-T/tau)
    //                          otherwise:   y_s = y0 e^(-(u_s - u_o)/tau),
    //                                       y = D + (y_s - D) e^(-(u_h - u_s)/tau)
    // With a linear curve, OUT = quiet_out_v + c1 gain y.
    function automatic real tracked(input shape_t form, input int range_number, input int k);
        real u_o, u_h, tau, y0, slope, y_s;

        u_o = open_ns(k);
        u_h = hold_ns(k);
        tau = tau_ns(range_number, k);
        y0  = reset_v(range_number);

        if (form == STEP_R1) begin
            if (STEP_NS <= u_o)
                return STEP_V + (y0 - STEP_V) * $exp(-(u_h - u_o) / tau);
            if (STEP_NS >= u_h)
                return y0 * $exp(-(u_h - u_o) / tau);
            y_s = y0 * $exp(-(STEP_NS - u_o) / tau);
            return STEP_V + (y_s - STEP_V) * $exp(-(u_h - STEP_NS) / tau);
        end

        slope = form == RAMP_R1 ? RAMP_SLOPE_R1 : RAMP_SLOPE_R2;
        return deviation(form, u_h) - slope * tau
               + (y0 - deviation(form, u_o) + slope * tau) * $exp(-(u_h - u_o) / tau);
    endfunction

    function automatic real answer(input int capture, input int k);
        int range_number;

        range_number = range_of(capture);
        if (!operating(capture))
            return 0.0;
        return quiet_out_v(range_number, k)
               + c1(range_number) * gain(range_number, k) * tracked(shape[capture], range_number, k);
    endfunction

    function automatic real rest(input int capture);
        return operating(capture) ? c0_v(range_of(capture)) : 0.0;
    endfunction

    // -------------------------------------------------------------------------
    // Model
    // -------------------------------------------------------------------------

    real  AVDD = 1.8, AVSS = 0.0, DVDD = 1.8, DVSS = 0.0;
    real  VPROBE = VRAIL_V, IBIAS = 10e-6;
    real  OUT;
    logic CLK = 1'b0, RST_N, START = 1'b0, RANGE = 1'b0;
    logic SAMPLE, BUSY;

    bucket_scope dut (
        .AVDD   (AVDD),
        .AVSS   (AVSS),
        .DVDD   (DVDD),
        .DVSS   (DVSS),
        .VPROBE (VPROBE),
        .IBIAS  (IBIAS),
        .OUT    (OUT),
        .CLK    (CLK),
        .RST_N  (RST_N),
        .START  (START),
        .RANGE  (RANGE),
        .SAMPLE (SAMPLE),
        .BUSY   (BUSY)
    );

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------

    initial begin
        #50;
        forever begin
            CLK = 1'b1;
            #50;
            CLK = 1'b0;
            #50;
        end
    end

    // Each whole picosecond after FIRE is held from half a picosecond before
    // it, so a model sample on that grid reads the exact deviation.
    task automatic drive(input shape_t form, input real fire_ns);
        for (int m = -1000; m <= 12500; m++) begin
            #(fire_ns + 0.001 * (m + 0.5) - $realtime);
            VPROBE = VRAIL_V + deviation(form, 0.001 * (m + 1));
        end
        VPROBE = VRAIL_V;
    endtask

    // RST_N starts unknown, so driving it low at time 0 is a reset edge
    initial begin
        RST_N = 1'b0;
        #10 RST_N = 1'b1;
        for (int n = 0; n < CAPTURES; n++) begin
            #(n * CAPTURE_NS + 15.0 - $realtime);
            RANGE = range_of(n) == 2;
            AVDD  = avdd_v[n];
            IBIAS = ibias_a[n];

            #(n * CAPTURE_NS + 20.0 - $realtime) START = 1'b1;
            #(n * CAPTURE_NS + 120.0 - $realtime) START = 1'b0;
            drive(shape[n], n * CAPTURE_NS + FIRE_NS);
        end
    end

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    int  failures = 0;
    real worst_v  = 0.0;

    task automatic compare(input string what, input int capture, input int k,
                           input real got, input real want, input real tolerance);
        if (what == "OUT" && got - want > worst_v)
            worst_v = got - want;
        if (what == "OUT" && want - got > worst_v)
            worst_v = want - got;
        if (!((got - want) <= tolerance && (want - got) <= tolerance)) begin
            failures++;
            $display("FAIL capture %0d channel %2d %s: %.6f, expected %.6f",
                     capture, k, what, got, want);
        end
    endtask

    // OUT rests at c0 through the select and clamp release of every read
    initial begin
        for (int n = 0; n < CAPTURES; n++)
            for (int k = 0; k < CHANNELS; k++) begin
                #(n * CAPTURE_NS + 700.0 + 500.0 * k - $realtime);
                compare("rest while selected", n, k, OUT, rest(n), TOLERANCE_V);
                #100;
                compare("rest with the clamp open", n, k, OUT, rest(n), TOLERANCE_V);
            end
    end

    // OUT at every SAMPLE fall
    localparam int READS = CAPTURES * CHANNELS;

    int   reads = 0;
    real  read_ns [0:READS-1];
    real  read_v  [0:READS-1];
    logic sample_high = 1'b0;

    // The reset takes SAMPLE from unknown to low, which is no ADC sample
    always @(SAMPLE) begin
        if (sample_high && SAMPLE === 1'b0) begin
            if (reads < READS) begin
                read_ns[reads] = $realtime;
                read_v[reads]  = OUT;
            end
            reads++;
        end
        sample_high = SAMPLE === 1'b1;
    end

    initial begin
        int n, k;

        #(CAPTURES * CAPTURE_NS);
        if (reads != READS) begin
            failures++;
            $display("FAIL %0d SAMPLE falls, expected %0d", reads, READS);
        end
        for (int r = 0; r < READS && r < reads; r++) begin
            n = r / CHANNELS;
            k = r % CHANNELS;
            compare("SAMPLE fall (ns)", n, k, read_ns[r], n * CAPTURE_NS + 1100.0 + 500.0 * k, 1e-3);
            compare("OUT", n, k, read_v[r], answer(n, k), TOLERANCE_V);
        end

        $display("model_check worst OUT error = %.2f uV", 1e6 * worst_v);
        $display("model_check failures = %0d", failures);
        if (failures > 0)
            $fatal(1, "model_check failed");
        $finish;
    end

endmodule
