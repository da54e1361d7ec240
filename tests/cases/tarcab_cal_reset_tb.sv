// Asynchronous reset of the calibration FSM with every legal and some unknown input values.

`timescale 1ns/1ps

module tarcab_cal_reset_tb;

  localparam time HALF_PERIOD = 125ns;
  localparam int OUTPUT_BITS = 12;
  // {bias_en, slicer_en, compare, trim, cal_done, class10, class20}
  localparam logic [OUTPUT_BITS-1:0] RESET_OUTPUTS = {3'b000, 6'b100000, 1'b0, 2'b00};
  localparam logic [23:0] DEPTHS = {8'd110, 8'd30, 8'd10};  // cycles after release: WAIT, COMPARE5, DONE
  localparam logic [3:0] LEVELS = 4'bzx10;
  localparam logic [1:0] RUN_LOAD = 2'b10;  // both classes set before each reset
  localparam int HELD_CYCLES = 3;
  localparam int RUN_CYCLES = 120;

  logic clk = 1'b0;
  logic running = 1'b0;
  logic rst_n, en, ready, cmp;
  logic [1:0] load;
  logic bias_en, slicer_en, compare, cal_done, class10, class20;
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
    .load      (load),
    .bias_en   (bias_en),
    .slicer_en (slicer_en),
    .compare   (compare),
    .trim      (trim),
    .cal_done  (cal_done),
    .class10   (class10),
    .class20   (class20)
  );

  always begin
    #HALF_PERIOD;
    if (running) clk = ~clk;
  end

  // Icarus returns 1 from $isunknown of a concatenation, so every bit is compared.
  function automatic int unknown_bits(logic [OUTPUT_BITS-1:0] value);
    int count = 0;
    for (int i = 0; i < OUTPUT_BITS; i++) if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
    return count;
  endfunction

  function automatic logic [OUTPUT_BITS-1:0] outputs_now();
    return {bias_en, slicer_en, compare, trim, cal_done, class10, class20};
  endfunction

  // CHECKS
  task automatic expect_reset(string name);
    logic [OUTPUT_BITS-1:0] outputs = outputs_now();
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
      unknown += unknown_bits(outputs_now());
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

  task automatic expect_classes(string name, logic [1:0] expected);
    logic [1:0] found = {class10, class20};
    checks++;
    unknown_outputs += unknown_bits({{(OUTPUT_BITS - 2){1'b0}}, found});
    if (found !== expected) begin
      failures++;
      $display("check %s: FAIL class10 class20 %b, expected %b", name, found, expected);
    end else begin
      $display("check %s: pass", name);
    end
  endtask

  // STIMULUS
  // Inputs change half a cycle from the rising edge, and rst_n falls a quarter cycle later.
  task automatic run_to(int depth, logic [1:0] code = RUN_LOAD);
    @(negedge clk);
    rst_n = 1'b0;
    en = 1'b1;
    ready = 1'b1;
    cmp = 1'b0;
    load = code;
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
    load = 2'bxx;
    #10ns rst_n = 1'b0;
    #1ns expect_reset("power-up with the clock stopped and every input unknown");
    running = 1'b1;
    repeat (HELD_CYCLES) @(posedge clk);
    #1ns expect_reset("power-up held with the clock running and every input unknown");

    // CLASS DECODING
    for (int code = 0; code < 4; code++) begin
      $sformat(name, "load %b gives its classes in WAIT", 2'(code));
      run_to(DEPTHS[0 +: 8], 2'(code));
      expect_classes(name, {code != 0, code == 2});
    end

    // RESET FROM RUNNING STATES
    for (int depth = 0; depth < 3; depth++)
      for (int en_level = 0; en_level < 4; en_level++)
        for (int ready_level = 0; ready_level < 4; ready_level++)
          for (int cmp_level = 0; cmp_level < 4; cmp_level++)
            for (int load_level = 0; load_level < 16; load_level++) begin
              $sformat(name, "%0d cycles after release, en %b ready %b cmp %b load %b%b", DEPTHS[8 * depth +: 8],
                       LEVELS[en_level], LEVELS[ready_level], LEVELS[cmp_level], LEVELS[load_level / 4],
                       LEVELS[load_level % 4]);
              run_to(DEPTHS[8 * depth +: 8]);
              en = LEVELS[en_level];
              ready = LEVELS[ready_level];
              cmp = LEVELS[cmp_level];
              load = {LEVELS[load_level / 4], LEVELS[load_level % 4]};
              #(HALF_PERIOD / 2) rst_n = 1'b0;
              #1ns expect_reset({name, ", asserted"});
              repeat (HELD_CYCLES) @(posedge clk);
              #1ns expect_reset({name, ", held"});
              if (unknown_bits({{(OUTPUT_BITS - 5){1'b0}}, en, ready, cmp, load}) == 0) begin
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
