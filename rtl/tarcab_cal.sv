// Successive-approximation offset trim sequencer for the Tarcab buffer.

`timescale 1ns/1ps

module tarcab_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       ready,
  input  logic       cmp,
  input  logic [1:0] load,       // 00 5 pF, 01 10 pF, 10 20 pF, 11 as 01
  output logic       bias_en,
  output logic       slicer_en,
  output logic       compare,
  output logic [5:0] trim,
  output logic       cal_done,
  output logic       class10,    // 10 pF and 20 pF classes
  output logic       class20     // 20 pF class
);

  // SEQUENCE TIMING
  localparam int unsigned WAIT_CYCLES    = 16;
  localparam int unsigned TRACK_CYCLES   = 6;
  localparam int unsigned COMPARE_CYCLES = 6;
  localparam int unsigned FINAL_CYCLES   = 8;

  localparam logic [5:0] RESET_CODE = 6'b100000;

  typedef enum logic [2:0] {
    OFF,
    WAIT,
    TRACK,
    COMPARE,
    FINAL,
    DONE
  } state_t;

  // RESET SYNCHRONISER
  logic [1:0] reset_pipe;
  logic       reset_sync_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};
  end

  assign reset_sync_n = reset_pipe[1];

  // INPUT SYNCHRONISERS
  logic [1:0] en_pipe;
  logic [1:0] ready_pipe;
  logic [1:0] cmp_pipe;
  logic [1:0] load_meta;
  logic [1:0] load_sync;
  logic [1:0] load_last;  // synchronised code one edge earlier
  logic       en_sync;
  logic       ready_sync;
  logic       cmp_sync;
  logic       load_changed;

  always_ff @(posedge clk or negedge reset_sync_n) begin
    if (!reset_sync_n) begin
      en_pipe    <= 2'b00;
      ready_pipe <= 2'b00;
      cmp_pipe   <= 2'b00;
      load_meta  <= 2'b00;
      load_sync  <= 2'b00;
      load_last  <= 2'b00;
    end else begin
      en_pipe    <= {en_pipe[0], en};
      ready_pipe <= {ready_pipe[0], ready};
      cmp_pipe   <= {cmp_pipe[0], cmp};
      load_meta  <= load;
      load_sync  <= load_meta;
      load_last  <= load_sync;
    end
  end

  assign en_sync    = en_pipe[1];
  assign ready_sync = ready_pipe[1];
  assign cmp_sync   = cmp_pipe[1];

  // Each bit of load is synchronised on its own, so a change of both bits can
  // pass through a third code for one edge. That is only a further restart,
  // and the class is taken from the code that holds on the entry into WAIT.
  assign load_changed = load_sync != load_last;

  // SEQUENCER STATE
  state_t     state, state_next;
  logic [3:0] count, count_next;
  logic [5:0] trial, trial_next;    // one-hot, bit under test
  logic [5:0] judged, judged_next;  // one-hot, bit whose decision is due
  logic       bias_en_next;
  logic       slicer_en_next;
  logic       compare_next;
  logic [5:0] trim_next;
  logic       cal_done_next;
  logic       class10_next;
  logic       class20_next;

  // NEXT STATE
  always_comb begin
    state_next     = state;
    count_next     = count;
    trial_next     = trial;
    judged_next    = 6'b000000;
    bias_en_next   = bias_en;
    slicer_en_next = slicer_en;
    compare_next   = compare;
    trim_next      = trim;
    cal_done_next  = cal_done;
    class10_next   = class10;
    class20_next   = class20;

    // A new load code acts as a drop of en, so the class changes only on the
    // next entry into WAIT, with cal_done low and a full calibration to follow.
    // In OFF the code is simply taken on that entry.
    if (!en_sync || (load_changed && state != OFF)) begin
      state_next     = OFF;
      count_next     = 4'd0;
      trial_next     = RESET_CODE;
      bias_en_next   = 1'b0;
      slicer_en_next = 1'b0;
      compare_next   = 1'b0;
      trim_next      = RESET_CODE;
      cal_done_next  = 1'b0;
    end else if (state == OFF || !ready_sync) begin
      // The bias stays off until ready, so no output current flows on a
      // missing supply or bench current. The FSM waits in OFF meanwhile, so
      // that WAIT counts its cycles from the rise of bias_en.
      state_next     = OFF;
      if (ready_sync) begin
        state_next   = WAIT;
        class10_next = load_sync != 2'b00;
        class20_next = load_sync == 2'b10;
      end
      count_next     = 4'd0;
      trial_next     = RESET_CODE;
      bias_en_next   = ready_sync;
      slicer_en_next = ready_sync;
      compare_next   = 1'b0;
      trim_next      = RESET_CODE;
      cal_done_next  = 1'b0;
    end else begin
      // Apply the decision one edge after COMPARE ends. The synchroniser then
      // holds cmp as sampled 1.25 us into COMPARE, whereas on the last COMPARE
      // edge it would hold the 1.0 us sample, with no margin over the slicer.
      if (judged != 6'b000000) begin
        trim_next = (cmp_sync ? trim & ~judged : trim) | trial;
      end

      count_next = count + 4'd1;

      case (state)
        WAIT: begin
          bias_en_next   = 1'b1;
          slicer_en_next = 1'b1;
          if (count == 4'(WAIT_CYCLES - 1)) begin
            state_next = TRACK;
            count_next = 4'd0;
          end
        end

        TRACK: begin
          if (count == 4'(TRACK_CYCLES - 1)) begin
            state_next   = COMPARE;
            count_next   = 4'd0;
            compare_next = 1'b1;
          end
        end

        COMPARE: begin
          if (count == 4'(COMPARE_CYCLES - 1)) begin
            // the slicer turns off here, so its bias step settles in FINAL
            // before cal_done lets the ADC sample
            if (trial == 6'b000001) begin
              state_next     = FINAL;
              slicer_en_next = 1'b0;
            end else begin
              state_next     = TRACK;
            end
            count_next   = 4'd0;
            compare_next = 1'b0;
            judged_next  = trial;
            trial_next   = trial >> 1;
          end
        end

        FINAL: begin
          if (count == 4'(FINAL_CYCLES - 1)) begin
            state_next     = DONE;
            count_next     = 4'd0;
            cal_done_next  = 1'b1;
          end
        end

        DONE: begin
          count_next = 4'd0;
        end

        default: begin
          state_next = OFF;
          count_next = 4'd0;
        end
      endcase
    end
  end

  // REGISTERS
  always_ff @(posedge clk or negedge reset_sync_n) begin
    if (!reset_sync_n) begin
      state     <= OFF;
      count     <= 4'd0;
      trial     <= RESET_CODE;
      judged    <= 6'b000000;
      bias_en   <= 1'b0;
      slicer_en <= 1'b0;
      compare   <= 1'b0;
      trim      <= RESET_CODE;
      cal_done  <= 1'b0;
      class10   <= 1'b0;
      class20   <= 1'b0;
    end else begin
      state     <= state_next;
      count     <= count_next;
      trial     <= trial_next;
      judged    <= judged_next;
      bias_en   <= bias_en_next;
      slicer_en <= slicer_en_next;
      compare   <= compare_next;
      trim      <= trim_next;
      cal_done  <= cal_done_next;
      class10   <= class10_next;
      class20   <= class20_next;
    end
  end

endmodule
