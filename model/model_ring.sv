// =============================================================================
// model_ring.sv  Damped ring on the rail through the model
// =============================================================================

`timescale 1ns / 1fs

module model_ring;

    localparam real STOP_NS       = 8700.0;
    localparam real FIRE_NS       = 350.0;
    localparam real FINE_FROM_NS  = 340.0;
    localparam real FINE_TO_NS    = 400.0;
    localparam real COARSE_NS     = 1.0;
    localparam real FINE_NS       = 0.001;
    localparam real DECAY_NS      = 10.0;
    localparam real FREQUENCY_GHZ = 0.1;

    // -------------------------------------------------------------------------
    // Ring
    // -------------------------------------------------------------------------

    real amplitude_v, t0_ns, vrail, phase_rad, offset_v;
    int  range_number;

    function automatic real rail(input real t_ns);
        real age;

        if (t_ns < t0_ns)
            return vrail + offset_v;
        age = t_ns - t0_ns;
        return vrail + offset_v + amplitude_v * $exp(-age / DECAY_NS)
               * $sin(2.0 * 3.14159265358979323846 * FREQUENCY_GHZ * age + phase_rad);
    endfunction

    // -------------------------------------------------------------------------
    // Model
    // -------------------------------------------------------------------------

    real  AVDD = 1.8, AVSS = 0.0, DVDD = 1.8, DVSS = 0.0, IBIAS = 10e-6;
    real  VPROBE, OUT;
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
    // Inputs, timed as in benches/macro.spice
    // -------------------------------------------------------------------------

    initial begin
        if (!$value$plusargs("amplitude=%f", amplitude_v) || !$value$plusargs("t0=%f", t0_ns) ||
            !$value$plusargs("vrail=%f", vrail) || !$value$plusargs("range=%d", range_number))
            $fatal(1, "model_ring needs +amplitude, +t0, +vrail and +range");
        if (!$value$plusargs("phase=%f", phase_rad))
            phase_rad = 0.0;
        if (!$value$plusargs("offset=%f", offset_v))
            offset_v = 0.0;
        if (range_number != 1 && range_number != 2)
            $fatal(1, "model_ring: range %0d is neither 1 nor 2", range_number);

        // Every hold instant must fall inside the fine steps
        wait (dut.ready);
        for (int k = 0; k < 16; k++)
            if (FIRE_NS + dut.hold_ns[range_number - 1][k] > FINE_TO_NS)
                $fatal(1, "model_ring: channel %0d holds after %g ns", k, FINE_TO_NS);

        RANGE = range_number == 2;
        RST_N = 1'b0;
        #10 RST_N = 1'b1;
        #10 START = 1'b1;
        #100 START = 1'b0;
    end

    initial begin
        #50;
        forever begin
            CLK = 1'b1;
            #50;
            CLK = 1'b0;
            #50;
        end
    end

    // Around FIRE each 1 ps step holds the ring's value at its middle, so the
    // staircase does not lag the ring by half a step.
    initial begin
        int fine_steps;

        for (real t_ns = 0.0; t_ns < FINE_FROM_NS; t_ns += COARSE_NS) begin
            #(t_ns - $realtime);
            VPROBE = rail(t_ns);
        end

        fine_steps = int'((FINE_TO_NS - FINE_FROM_NS) / FINE_NS);
        for (int m = 0; m < fine_steps; m++) begin
            #(FINE_FROM_NS + m * FINE_NS - $realtime);
            VPROBE = rail(FINE_FROM_NS + (m + 0.5) * FINE_NS);
        end

        for (real t_ns = FINE_TO_NS; t_ns < STOP_NS; t_ns += COARSE_NS) begin
            #(t_ns - $realtime);
            VPROBE = rail(t_ns);
        end
    end

    // -------------------------------------------------------------------------
    // OUT at every SAMPLE fall
    // -------------------------------------------------------------------------

    int   reads = 0;
    logic sample_high = 1'b0;

    always @(SAMPLE) begin
        if (sample_high && SAMPLE === 1'b0) begin
            $display("sample %0d %.6f %.9f", reads, $realtime, OUT);
            reads++;
        end
        sample_high = SAMPLE === 1'b1;
    end

    initial begin
        #STOP_NS;
        $display("ring done %0d", reads);
        $finish;
    end

endmodule
