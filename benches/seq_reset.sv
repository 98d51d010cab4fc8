// =============================================================================
// seq_reset.sv  Reset testbench for unknown outputs of the model
// =============================================================================

`timescale 1ns / 1ps

module seq_reset;

    // -------------------------------------------------------------------------
    // Settings
    // -------------------------------------------------------------------------

    localparam real PERIOD_NS    = 100.0;
    localparam int  CYCLE_LIMIT  = 2500;
    localparam int  RESET_CYCLES = 3;
    localparam int  AFTER_CYCLES = 4;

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

    always #(PERIOD_NS / 2) clk = ~clk;

    // -------------------------------------------------------------------------
    // Unknown lines at every clock edge
    // -------------------------------------------------------------------------

    int    unknowns  = 0;
    string condition = "power-up";

    task automatic judge(input string name, input logic [15:0] value, input int width);
        for (int i = 0; i < width; i++)
            if ($isunknown(value[i])) begin
                unknowns++;
                if (width == 1)
                    $display("UNKNOWN %10.2f ns  %s: %s is %b", $realtime, condition, name, value[i]);
                else
                    $display("UNKNOWN %10.2f ns  %s: %s[%0d] is %b", $realtime, condition, name, i, value[i]);
            end
    endtask

    task automatic judge_all;
        judge("BUSY",      busy,                        1);
        judge("SAMPLE",    sample,                      1);
        judge("BUSY_A",    dut.u_sequencer.busy_a,      1);
        judge("SINK_EN",   dut.u_sequencer.sink_en,     1);
        judge("ARM",       dut.u_sequencer.arm,         1);
        judge("OPEN",      dut.u_sequencer.open,        1);
        judge("DISCHARGE", dut.u_sequencer.discharge,   1);
        judge("PRECHARGE", dut.u_sequencer.precharge,   1);
        judge("REFBUS",    dut.u_sequencer.refbus,      1);
        judge("FIRE",      dut.u_sequencer.fire,        1);
        judge("CLAMP",     dut.u_sequencer.clamp,       1);
        judge("RANGE_R2",  dut.u_sequencer.range_r2,    1);
        judge("PARK",      dut.u_sequencer.park,        1);
        judge("MUX",       dut.u_sequencer.mux,         16);
        judge("RESAMPLE",  dut.u_sequencer.resample,    16);
        if (out != out) begin
            unknowns++;
            $display("UNKNOWN %10.2f ns  %s: OUT is not a number", $realtime, condition);
        end
    endtask

    // Each edge is judged on the lines it sees and on the lines it leaves.
    always @(clk) begin
        judge_all();
        #1 judge_all();
    end

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------

    int clock_count = 0;

    always @(posedge clk) begin
        clock_count++;
        if (clock_count > CYCLE_LIMIT)
            $fatal(1, "seq_reset: time-out after %0d clock cycles", CYCLE_LIMIT);
    end

    task automatic step(input int cycles);
        repeat (cycles) @(posedge clk);
        #20;
    endtask

    task automatic finish_capture;
        while (busy !== 1'b0)
            step(1);
        step(2);
    endtask

    // Asserts RST_N the given number of cycles into a capture, with START and
    // RANGE held at the given values through the reset. At release an unknown
    // START is driven low, and an unknown RANGE gets a value only where a
    // START will latch it, so the cycles after release see defined inputs.
    task automatic reset_case(input logic start_value, input logic range_value, input int cycles);
        condition    = $sformatf("reset after %0d cycles, START %b RANGE %b", cycles, start_value, range_value);
        range_select = cycles % 2;
        start        = 1'b1;
        step(1);
        start        = 1'b0;
        step(cycles);
        #15;

        rst_n        = 1'b0;
        start        = start_value;
        range_select = range_value;
        step(RESET_CYCLES);

        rst_n = 1'b1;
        if ($isunknown(start_value))
            start = 1'b0;
        if ($isunknown(range_value) && start === 1'b1)
            range_select = 1'b1;
        step(AFTER_CYCLES);

        if (start === 1'b0) begin
            range_select = ~cycles[0];
            start        = 1'b1;
            step(1);
        end
        start = 1'b0;
        finish_capture();
    endtask

    initial begin
        // Power-up with RST_N low from time 0. The #0 lets every flip-flop
        // process reach its event control first, so the X to 0 edge of RST_N
        // is seen as it would be on the chip.
        #0;
        rst_n        = 1'b0;
        start        = 1'bx;
        range_select = 1'bx;
        step(RESET_CYCLES + 1);
        rst_n = 1'b1;
        start = 1'b0;
        step(AFTER_CYCLES);
        condition = "power-up, first capture";
        range_select = 1'b0;
        start        = 1'b1;
        step(1);
        start = 1'b0;
        finish_capture();

        // Reset at nine points of a capture, inputs unknown, low and high
        reset_case(1'bx, 1'bx, 0);
        reset_case(1'bx, 1'b0, 3);
        reset_case(1'bx, 1'b1, 5);
        reset_case(1'b0, 1'bx, 9);
        reset_case(1'b0, 1'b0, 27);
        reset_case(1'b0, 1'b1, 48);
        reset_case(1'b1, 1'bx, 64);
        reset_case(1'b1, 1'b0, 84);
        reset_case(1'b1, 1'b1, 85);

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
