`timescale 1ns / 1ps

// Band search and pump trim. Each band starts from vctl preset to vfast and runs the loop at code 0
// and then at code 63 for the settle count, with the comparators on the acceptance thresholds; a
// band is taken when neither fires in the last window of either run, and otherwise the search moves
// one band faster (above) or slower (below). The trim step then times the half-settling of a code
// step 63 to 0 and 0 to 63 from the early sampler, at the start trim, and picks among the sixteen
// trims the one whose current brings their sum nearest the target.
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
    output logic [3:0] trim,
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
  localparam int Trims = 16;
  localparam logic [3:0] TrimStart = 4'd9;

  // Trim bounds
  // Trim t nominally gives (10 + t mod 4) / 10 x (1, 40/28, 2, 40/14)[t div 4] of trim 0's current.
  // With the sum measured at trim 9, the bound between t and t + 1 is the target times the
  // geometric mean of their currents over trim 9's, written here in thousandths.
  function automatic logic [12:0] trim_bound(input int step);
    int ratio;
    case (step)
      0: ratio = 477;
      1: ratio = 522;
      2: ratio = 568;
      3: ratio = 619;
      4: ratio = 681;
      5: ratio = 746;
      6: ratio = 811;
      7: ratio = 876;
      8: ratio = 953;
      9: ratio = 1044;
      10: ratio = 1135;
      11: ratio = 1239;
      12: ratio = 1362;
      13: ratio = 1492;
      default: ratio = 1622;
    endcase
    return 13'((TargetSettleSum * ratio + 500) / 1000);
  endfunction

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
  logic [3:0] trim_pick;

  logic in_window;
  logic settle_end;
  logic step_end;
  logic crossing;

  assign in_window  = count >= 12'(SettleCycles - WindowCycles);
  assign settle_end = count == 12'(SettleCycles - 1);
  assign step_end   = count == 12'(StepCycles - 1);
  assign crossing   = state == StepDown ? early : !early;
  assign settle_sum = 13'(down_time) + 13'(up_time);

  // Trim choice
  // The bounds rise with the step, so the last one passed gives the count of bounds below the sum.
  always_comb begin
    trim_pick = '0;
    for (int step = 0; step < Trims - 1; step++) begin
      if (settle_sum >= trim_bound(step)) trim_pick = 4'(step + 1);
    end
  end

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

      if (state == StepUp && step_end && crossed) trim <= trim_pick;
    end
  end

endmodule
