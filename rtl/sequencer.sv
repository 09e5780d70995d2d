`timescale 1ns / 1ps

// The operating modes in clk4. Standby opens the pump switches and nothing else, so the PFD,
// selector and modulator keep their edge pairing, and band, code and trim are kept. A cold start
// presets vctl with the PFD held and sel low, then releases both; it follows a band override, the
// end of lor, and a standby exit at which a tracking comparator fires. Every analog control is a flop.
module sequencer (
    input  logic       clk,
    input  logic       reset_n,

    input  logic       enable,
    input  logic       standby,
    input  logic       calibrate,
    input  logic       band_override,
    input  logic [5:0] code,
    input  logic [1:0] band_write,
    input  logic [3:0] trim_write,
    input  logic       lor,
    input  logic       above,
    input  logic       below,

    output logic       calibration_start,
    output logic       calibration_stop,
    input  logic       calibration_done,
    input  logic       calibration_fail,
    input  logic [1:0] calibration_band,
    input  logic [3:0] calibration_trim,
    input  logic [5:0] calibration_code,
    input  logic       calibration_preset,
    input  logic       calibration_pfd_reset,
    input  logic       calibration_pump_enable,
    input  logic       calibration_search,

    output logic [5:0] modulator_code,
    output logic       pump_enable,
    output logic       preset,
    output logic       pfd_reset,
    output logic       search,
    output logic [1:0] band,
    output logic [3:0] trim,
    output logic       bias_enable,
    output logic       tracking,
    output logic       standby_ack,
    output logic       calibrated,
    output logic       cal_fail
);

  localparam int PresetCycles = 256;
  localparam int ReleaseCycles = 4;

  typedef enum logic [2:0] {
    Off,
    Ready,
    Calibrate,
    Preset,
    Release,
    Run,
    Standby,
    Halt
  } state_t;

  state_t state;
  state_t next;
  logic [8:0] count;
  logic [1:0] band_kept;
  logic [3:0] trim_kept;
  logic configured;
  logic count_end;

  assign count_end = state == Preset ? count == 9'(PresetCycles - 1) :
                                       count == 9'(ReleaseCycles - 1);

  // Next mode
  always_comb begin
    next = state;
    case (state)
      Off: begin
        if (enable && calibrate && band_override) next = Preset;
        else if (enable && calibrate) next = Calibrate;
        else if (enable) next = Ready;
      end
      Ready: begin
        if (calibrate && band_override) next = Preset;
        else if (calibrate) next = Calibrate;
      end
      Calibrate: begin
        if (calibration_done) next = Run;
        else if (calibration_fail) next = Ready;
      end
      Preset: if (count_end) next = Release;
      Release: if (count_end) next = Run;
      Run: begin
        if (calibrate && band_override) next = Preset;
        else if (calibrate) next = Calibrate;
        else if (standby) next = Standby;
      end
      Standby: begin
        if (calibrate && band_override) next = Preset;
        else if (calibrate) next = Calibrate;
        else if (!standby && (above || below)) next = Preset;
        else if (!standby) next = Run;
      end
      default: begin
        if (!lor && configured) next = Preset;
        else if (!lor) next = Ready;
      end
    endcase
    if (!enable) next = Off;
    else if (lor && state != Off) next = Halt;
  end

  assign calibration_start = state != Calibrate && next == Calibrate;
  assign calibration_stop  = state == Calibrate && next != Calibrate;

  // Mode and kept settings
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state      <= Off;
      count      <= '0;
      band_kept  <= '0;
      trim_kept  <= '0;
      configured <= 1'b0;
      calibrated <= 1'b0;
      cal_fail   <= 1'b0;
    end else begin
      state <= next;
      if (next != state) count <= '0;
      else if (state == Preset || state == Release) count <= count + 9'd1;

      if (next == Off) begin
        configured <= 1'b0;
        calibrated <= 1'b0;
      end else if (calibration_start) begin
        configured <= 1'b0;
        calibrated <= 1'b0;
        cal_fail   <= 1'b0;
      end else if (state == Calibrate && calibration_done) begin
        band_kept  <= calibration_band;
        trim_kept  <= calibration_trim;
        configured <= 1'b1;
        calibrated <= 1'b1;
      end else if (state == Calibrate && calibration_fail) begin
        cal_fail <= 1'b1;
      end else if (next == Preset && band_override && calibrate) begin
        band_kept  <= band_write;
        trim_kept  <= trim_write;
        configured <= 1'b1;
        calibrated <= 1'b0;
        cal_fail   <= 1'b0;
      end
    end
  end

  // Analog controls
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      modulator_code <= '0;
      pump_enable    <= 1'b0;
      preset         <= 1'b0;
      pfd_reset      <= 1'b1;
      search         <= 1'b0;
      band           <= '0;
      trim           <= '0;
      bias_enable    <= 1'b0;
      tracking       <= 1'b0;
      standby_ack    <= 1'b0;
    end else begin
      modulator_code <= '0;
      pump_enable    <= 1'b0;
      preset         <= 1'b0;
      pfd_reset      <= 1'b1;
      search         <= 1'b0;
      band           <= band_kept;
      trim           <= trim_kept;
      bias_enable    <= next != Off;
      tracking       <= next == Run || next == Standby;
      standby_ack    <= next == Standby;
      case (next)
        Calibrate: begin
          modulator_code <= calibration_code;
          pump_enable    <= calibration_pump_enable;
          preset         <= calibration_preset;
          pfd_reset      <= calibration_pfd_reset;
          search         <= calibration_search;
          band           <= calibration_band;
          trim           <= calibration_trim;
        end
        Preset: preset <= 1'b1;
        Release: begin
          pump_enable <= 1'b1;
          pfd_reset   <= 1'b0;
        end
        Run: begin
          modulator_code <= code;
          pump_enable    <= 1'b1;
          pfd_reset      <= 1'b0;
        end
        Standby: begin
          modulator_code <= code;
          pfd_reset      <= 1'b0;
        end
        default: ;
      endcase
    end
  end

endmodule
