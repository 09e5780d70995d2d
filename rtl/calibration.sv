`timescale 1ns / 1ps

// Band search and pump trim. Each band starts from vctl preset to vfast and runs the loop at code 0
// and then at code 63 for the settle count, with the comparators on the acceptance thresholds; a
// band is taken when neither fires in the last window of either run, and otherwise the search moves
// one band faster (above) or slower (below). The trim step then times the half-settling of a code
// step 63 to 0 and 0 to 63 from the early sampler and picks the trim whose current brings their sum
// nearest the target.
module calibration (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       start,
    input  logic       stop,
    input  logic       above,
    input  logic       below,
    input  logic       early,
    output logic       done,
    output logic       fail,
    output logic [1:0] band,
    output logic [1:0] trim,
    output logic [5:0] code,
    output logic       preset,
    output logic       pfd_reset,
    output logic       pump_enable,
    output logic       search
);

  localparam int PresetCycles = 256;
  localparam int ReleaseCycles = 4;
  localparam int SettleCycles = 1024;
  localparam int WindowCycles = 64;
  localparam int StepCycles = 2048;

  // Trim target
  // The sum of both half-settling times, in clk4 cycles, for 0.7 MHz at a 2 GHz clock:
  // 2 x ln 2 / (2 pi x 0.7 MHz) x 500 MHz. The crossing sits at 0.51 of the step rather than 0.5,
  // which takes about 4 cycles off the sum, and the synchronisers put about 4 back.
  localparam int TargetSettleSum = 158;
  localparam logic [1:0] TrimStart = 2'd1;

  // The pump's trims give 0.78, 1.0, 1.22 and 1.56 of the trim 1 current, so the bounds between
  // them sit at the geometric means of neighbours, measured at trim 1.
  localparam int BoundLow = (TargetSettleSum * 883 + 500) / 1000;
  localparam int BoundMiddle = (TargetSettleSum * 1105 + 500) / 1000;
  localparam int BoundHigh = (TargetSettleSum * 1380 + 500) / 1000;

  typedef enum logic [2:0] {
    Idle,
    Preset,
    Release,
    SettleLow,
    SettleHigh,
    StepDown,
    StepUp
  } state_t;

  typedef enum logic [1:0] {
    Unmoved,
    Faster,
    Slower
  } move_t;

  state_t state;
  move_t last_move;
  logic reversed;
  logic [11:0] count;
  logic fired_above;
  logic fired_below;
  logic crossed;
  logic [11:0] down_time;
  logic [11:0] up_time;
  logic [12:0] settle_sum;

  logic in_window;
  logic settle_end;
  logic step_end;
  logic crossing;

  assign in_window  = count >= 12'(SettleCycles - WindowCycles);
  assign settle_end = count == 12'(SettleCycles - 1);
  assign step_end   = count == 12'(StepCycles - 1);
  assign crossing   = state == StepDown ? early : !early;
  assign settle_sum = 13'(down_time) + 13'(up_time);

  // Loop controls
  always_comb begin
    preset      = state == Preset;
    pfd_reset   = state == Idle || state == Preset;
    pump_enable = state != Idle && state != Preset;
    search      = state == Preset || state == Release || state == SettleLow || state == SettleHigh;
    code        = state == SettleHigh || state == StepUp ? 6'd63 : 6'd0;
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state       <= Idle;
      last_move   <= Unmoved;
      reversed    <= 1'b0;
      count       <= '0;
      fired_above <= 1'b0;
      fired_below <= 1'b0;
      crossed     <= 1'b0;
      down_time   <= '0;
      up_time     <= '0;
      band        <= '0;
      trim        <= TrimStart;
      done        <= 1'b0;
      fail        <= 1'b0;
    end else begin
      done  <= 1'b0;
      fail  <= 1'b0;
      count <= count + 12'd1;

      if (in_window) begin
        fired_above <= fired_above | above;
        fired_below <= fired_below | below;
      end

      if (stop) begin
        state <= Idle;
      end else if (start) begin
        state     <= Preset;
        last_move <= Unmoved;
        reversed  <= 1'b0;
        count     <= '0;
        band      <= '0;
        trim      <= TrimStart;
      end else begin
        case (state)
          Preset: begin
            if (count == 12'(PresetCycles - 1)) begin
              state <= Release;
              count <= '0;
            end
          end

          Release: begin
            if (count == 12'(ReleaseCycles - 1)) begin
              state       <= SettleLow;
              count       <= '0;
              fired_above <= 1'b0;
              fired_below <= 1'b0;
            end
          end

          // Band acceptance
          SettleLow, SettleHigh: begin
            if (settle_end) begin
              count <= '0;
              if (fired_above && fired_below) begin
                state <= Idle;
                fail  <= 1'b1;
              end else if (fired_above) begin
                if (band == 2'd0 || (last_move == Slower && reversed)) begin
                  state <= Idle;
                  fail  <= 1'b1;
                end else begin
                  state     <= Preset;
                  band      <= band - 2'd1;
                  last_move <= Faster;
                  reversed  <= reversed | (last_move == Slower);
                end
              end else if (fired_below) begin
                if (band == 2'd3 || (last_move == Faster && reversed)) begin
                  state <= Idle;
                  fail  <= 1'b1;
                end else begin
                  state     <= Preset;
                  band      <= band + 2'd1;
                  last_move <= Slower;
                  reversed  <= reversed | (last_move == Faster);
                end
              end else if (state == SettleLow) begin
                state       <= SettleHigh;
                fired_above <= 1'b0;
                fired_below <= 1'b0;
              end else begin
                state   <= StepDown;
                crossed <= 1'b0;
              end
            end
          end

          // Half-settling times
          StepDown, StepUp: begin
            if (!crossed && crossing) begin
              crossed <= 1'b1;
              if (state == StepDown) down_time <= count;
              else up_time <= count;
            end
            if (step_end) begin
              count   <= '0;
              crossed <= 1'b0;
              if (!crossed) begin
                state <= Idle;
                fail  <= 1'b1;
              end else if (state == StepDown) begin
                state <= StepUp;
              end else begin
                state <= Idle;
                done  <= 1'b1;
              end
            end
          end

          default: count <= '0;
        endcase
      end

      // Trim choice
      if (state == StepUp && step_end && crossed) begin
        if (settle_sum < 13'(BoundLow)) trim <= 2'd0;
        else if (settle_sum < 13'(BoundMiddle)) trim <= 2'd1;
        else if (settle_sum < 13'(BoundHigh)) trim <= 2'd2;
        else trim <= 2'd3;
      end
    end
  end

endmodule
