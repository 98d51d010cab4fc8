// =============================================================================
// sequencer.sv  Capture and CDS readout sequencer
// =============================================================================

`timescale 1ns / 1ps

module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        range_sel,

    output logic        busy,
    output logic        sample,

    output logic        busy_a,
    output logic        sink_en,
    output logic        arm,
    output logic        open,
    output logic        discharge,
    output logic        precharge,
    output logic        refbus,
    output logic        fire,
    output logic        clamp,
    output logic        range_r2,
    output logic        park,
    output logic [15:0] mux,
    output logic [15:0] resample
);

    // ---------------------------------------------------------------------
    // Sequence points
    // ---------------------------------------------------------------------

    localparam logic [6:0] CYCLE_PRECHARGE = 7'd1;
    localparam logic [6:0] CYCLE_RELEASE   = 7'd2;
    localparam logic [6:0] CYCLE_FIRE      = 7'd3;
    localparam logic [6:0] CYCLE_DISARM    = 7'd4;
    localparam logic [6:0] CYCLE_PARK      = 7'd5;
    localparam logic [6:0] CYCLE_READ      = 7'd6;
    localparam logic [6:0] CYCLE_LAST      = 7'd85;

    localparam logic [2:0] PHASE_SELECT    = 3'd0;
    localparam logic [2:0] PHASE_RESAMPLE  = 3'd2;
    localparam logic [2:0] PHASE_SETTLE    = 3'd3;
    localparam logic [2:0] PHASE_LAST      = 3'd4;

    // ---------------------------------------------------------------------
    // Counters
    // ---------------------------------------------------------------------

    logic [6:0] cycle, cycle_next;
    logic [2:0] phase, phase_next;
    logic [3:0] read_cell, read_cell_next;
    logic       busy_next;
    logic       range_next;

    always_comb begin
        busy_next  = busy;
        cycle_next = cycle;
        phase_next = phase;
        read_cell_next  = read_cell;
        range_next = range_r2;

        if (!busy) begin
            if (start) begin
                busy_next  = 1'b1;
                cycle_next = '0;
                phase_next = '0;
                read_cell_next  = '0;
                range_next = range_sel;
            end
        end else if (cycle == CYCLE_LAST) begin
            busy_next = 1'b0;
        end else begin
            cycle_next = cycle + 7'd1;
            if (cycle >= CYCLE_READ) begin
                if (phase == PHASE_LAST) begin
                    phase_next = '0;
                    read_cell_next  = read_cell + 4'd1;
                end else begin
                    phase_next = phase + 3'd1;
                end
            end
        end
    end

    // ---------------------------------------------------------------------
    // Output decode, one cycle ahead
    // ---------------------------------------------------------------------

    // Every core line is a flip-flop output decoded from the next state, so
    // no decoding glitch can reach an analog switch.
    logic        reading_next;
    logic        busy_a_d, arm_d, discharge_d, precharge_d;
    logic        refbus_d, fire_d, clamp_d, park_d;
    logic [15:0] mux_d, resample_d;

    always_comb begin
        reading_next = busy_next && (cycle_next >= CYCLE_READ);

        busy_a_d    = busy_next;
        precharge_d = busy_next && (cycle_next == CYCLE_PRECHARGE);
        fire_d      = busy_next && (cycle_next == CYCLE_FIRE);
        arm_d       = busy_next && (cycle_next >= CYCLE_PRECHARGE) && (cycle_next < CYCLE_PARK);
        discharge_d = busy_next && ((cycle_next == '0) || (cycle_next >= CYCLE_DISARM));
        refbus_d    = busy_next && ((cycle_next == '0) || (cycle_next >= CYCLE_PARK));
        park_d      = busy_next && (cycle_next < CYCLE_READ);
        clamp_d     = !reading_next || (phase_next == PHASE_SELECT);

        mux_d      = '0;
        resample_d = '0;
        if (busy_next && cycle_next == '0)
            resample_d = '1;
        if (reading_next) begin
            mux_d[read_cell_next] = 1'b1;
            if (phase_next == PHASE_RESAMPLE)
                resample_d[read_cell_next] = 1'b1;
        end
    end

    // ---------------------------------------------------------------------
    // State and core lines
    // ---------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy      <= 1'b0;
            cycle     <= '0;
            phase     <= '0;
            read_cell      <= '0;
            range_r2  <= 1'b0;
            busy_a    <= 1'b0;
            arm       <= 1'b0;
            discharge <= 1'b0;
            precharge <= 1'b0;
            refbus    <= 1'b0;
            fire      <= 1'b0;
            clamp     <= 1'b1;
            park      <= 1'b0;
            mux       <= '0;
            resample  <= '0;
        end else begin
            busy      <= busy_next;
            cycle     <= cycle_next;
            phase     <= phase_next;
            read_cell      <= read_cell_next;
            range_r2  <= range_next;
            busy_a    <= busy_a_d;
            arm       <= arm_d;
            discharge <= discharge_d;
            precharge <= precharge_d;
            refbus    <= refbus_d;
            fire      <= fire_d;
            clamp     <= clamp_d;
            park      <= park_d;
            mux       <= mux_d;
            resample  <= resample_d;
        end
    end

    // ---------------------------------------------------------------------
    // Tracking window on the falling clock
    // ---------------------------------------------------------------------

    // OPEN rises half a cycle into the release and falls half a cycle into the
    // capture, after the last trailing tap and before FIRE falls, so no cell
    // opens again when the taps return. SINK_EN rises half a cycle into the
    // precharge and falls with OPEN, so the follower's sink is on only while
    // it serves.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            open    <= 1'b0;
            sink_en <= 1'b0;
        end else begin
            open    <= busy && (cycle == CYCLE_RELEASE);
            sink_en <= busy && (cycle == CYCLE_PRECHARGE || cycle == CYCLE_RELEASE);
        end
    end

    // ---------------------------------------------------------------------
    // SAMPLE on the falling clock
    // ---------------------------------------------------------------------

    // SAMPLE is high for 200 ns, from the middle of the re-sample phase to the
    // middle of the last one, so it falls half a cycle before the clamp closes.
    // Its falling edge is the ADC sampling instant.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            sample <= 1'b0;
        else
            sample <= busy && (cycle >= CYCLE_READ) &&
                      (phase == PHASE_RESAMPLE || phase == PHASE_SETTLE);
    end

endmodule
