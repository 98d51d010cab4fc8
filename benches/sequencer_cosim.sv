// =============================================================================
// sequencer_cosim.sv  Sequencer ports packed for d_cosim
// =============================================================================

`timescale 1ns / 1ps

// d_cosim maps the ports in order, each vector MSB first. The ivlng bridge
// hangs on vectors wider than 32 bits, so the lines leave in three vectors.
module sequencer_cosim (
    input  logic [3:0]  controls,
    output logic [12:0] lines,
    output logic [15:0] mux,
    output logic [15:0] resample
);

    sequencer sequencer (
        .clk       (controls[3]),
        .rst_n     (controls[2]),
        .start     (controls[1]),
        .range_sel (controls[0]),
        .busy      (lines[12]),
        .sample    (lines[11]),
        .busy_a    (lines[10]),
        .sink_en   (lines[9]),
        .arm       (lines[8]),
        .open      (lines[7]),
        .discharge (lines[6]),
        .precharge (lines[5]),
        .refbus    (lines[4]),
        .fire      (lines[3]),
        .clamp     (lines[2]),
        .range_r2  (lines[1]),
        .park      (lines[0]),
        .mux       (mux),
        .resample  (resample)
    );

endmodule
