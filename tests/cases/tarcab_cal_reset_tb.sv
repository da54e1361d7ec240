// Asynchronous reset of the calibration FSM with every legal and some unknown input values.

`timescale 1ns/1ps

module tarcab_cal_reset_tb;

  localparam time HALF_PERIOD = 125ns;
  localparam logic [9:0] RESET_OUTPUTS = {3'b000, 6'b100000, 1'b0};  // {bias_en, slicer_en, compare, trim, cal_done}
  localparam logic [23:0] DEPTHS = {8'd110, 8'd30, 8'd10};  // cycles after release: WAIT, COMPARE5, DONE
  localparam logic [3:0] LEVELS = 4'bzx10;
  localparam int HELD_CYCLES = 3;
  localparam int RUN_CYCLES = 120;

  logic clk = 1'b0;
  logic running = 1'b0;
  logic rst_n, en, ready, cmp;
  logic bias_en, slicer_en, compare, cal_done;
  logic [5:0] trim;
  int checks = 0;
  int failures = 0;
  int unknown_outputs = 0;

  tarcab_cal dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .en        (en),
    .ready     (ready),
    .cmp       (cmp),
    .bias_en   (bias_en),
    .slicer_en (slicer_en),
    .compare   (compare),
    .trim      (trim),
    .cal_done  (cal_done)
  );

  always begin
    #HALF_PERIOD;
    if (running) clk = ~clk;
  end

  // Icarus returns 1 from $isunknown of a concatenation, so every bit is compared.
  function automatic int unknown_bits(logic [9:0] value);
    int count = 0;
    for (int i = 0; i < 10; i++) if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
    return count;
  endfunction

  // CHECKS
  task automatic expect_reset(string name);
    logic [9:0] outputs = {bias_en, slicer_en, compare, trim, cal_done};
    int unknown = unknown_bits(outputs);
    checks++;
    unknown_outputs += unknown;
    if (unknown != 0 || outputs !== RESET_OUTPUTS) begin
      failures++;
      $display("check %s: FAIL outputs %b, expected %b", name, outputs, RESET_OUTPUTS);
    end else begin
      $display("check %s: pass", name);
    end
  endtask

  task automatic expect_known(string name, int cycles);
    int unknown = 0;
    repeat (cycles) begin
      @(posedge clk);
      #(HALF_PERIOD / 2);
      unknown += unknown_bits({bias_en, slicer_en, compare, trim, cal_done});
    end
    checks++;
    unknown_outputs += unknown;
    if (unknown != 0) begin
      failures++;
      $display("check %s: FAIL %0d unknown output bits", name, unknown);
    end else begin
      $display("check %s: pass", name);
    end
  endtask

  // STIMULUS
  // Inputs change half a cycle from the rising edge, and rst_n falls a quarter cycle later.
  task automatic run_to(int depth);
    @(negedge clk);
    rst_n = 1'b0;
    en = 1'b1;
    ready = 1'b1;
    cmp = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    repeat (depth) @(negedge clk);
  endtask

  initial begin
    string name;

    // POWER-UP
    rst_n = 1'bx;
    en = 1'bx;
    ready = 1'bx;
    cmp = 1'bx;
    #10ns rst_n = 1'b0;
    #1ns expect_reset("power-up with the clock stopped and every input unknown");
    running = 1'b1;
    repeat (HELD_CYCLES) @(posedge clk);
    #1ns expect_reset("power-up held with the clock running and every input unknown");

    // RESET FROM RUNNING STATES
    for (int depth = 0; depth < 3; depth++)
      for (int en_level = 0; en_level < 4; en_level++)
        for (int ready_level = 0; ready_level < 4; ready_level++)
          for (int cmp_level = 0; cmp_level < 4; cmp_level++) begin
            $sformat(name, "%0d cycles after release, en %b ready %b cmp %b", DEPTHS[8 * depth +: 8],
                     LEVELS[en_level], LEVELS[ready_level], LEVELS[cmp_level]);
            run_to(DEPTHS[8 * depth +: 8]);
            en = LEVELS[en_level];
            ready = LEVELS[ready_level];
            cmp = LEVELS[cmp_level];
            #(HALF_PERIOD / 2) rst_n = 1'b0;
            #1ns expect_reset({name, ", asserted"});
            repeat (HELD_CYCLES) @(posedge clk);
            #1ns expect_reset({name, ", held"});
            if (unknown_bits({7'b0, en, ready, cmp}) == 0) begin
              @(negedge clk) rst_n = 1'b1;
              expect_known({name, ", released"}, RUN_CYCLES);
            end
          end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("reset test done");
    $finish;
  end

endmodule
