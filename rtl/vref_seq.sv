`timescale 1ns/1ps

// Sequencer of the vref switched-capacitor core. After enable rises it waits for a fresh
// rising edge of the synchronised bias_ok, then runs frames of a phase-1 slot and a
// phase-2 slot, each S clocks with the phase high for S-2 and two dead clocks at the end.
// p1y samples vcm onto the OTA's held + input from enable until the first frame, and then in
// the first half of phase 1 only, so the + input is frozen well before p1e falls. hold copies
// out onto CH from the middle of phase 2 for the first three hold pulses after a start or a
// change, so that CH charges quickly, and in the last quarter of phase 2 only after that, once
// the emitter node and out have settled.
// The unit enables i8 and i1 switch only in those dead clocks, make before break, and
// valid rises once four frames in a row have completed their hold pulse.
module vref_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       fast_mode,
    input  logic [3:0] trim,
    input  logic       bias_ok,
    output logic       en,
    output logic       fast,
    output logic [3:0] trim_q,
    output logic       p1,
    output logic       p1e,
    output logic       p1y,
    output logic       p2,
    output logic       hold,
    output logic       i8,
    output logic       i1,
    output logic       valid
);

  localparam int FAST_SLOT = 25;
  localparam int SLOW_SLOT = 500;

  typedef enum logic [1:0] {
    IDLE,
    ARMED,
    LEAD,
    RUN
  } state_t;

  // frame state
  state_t      state, state_next;
  logic [9:0]  position, position_next;
  logic        quiet, quiet_next;
  logic [2:0]  counted, counted_next;
  logic [1:0]  fresh, fresh_next;
  logic        fast_next;
  logic [3:0]  trim_next;
  logic        valid_next;

  // bias_ok synchroniser and edge detect
  logic bias_meta, bias_sync, bias_last;
  wire  bias_rise = bias_sync & ~bias_last;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bias_meta <= 1'b0;
      bias_sync <= 1'b0;
      bias_last <= 1'b0;
    end else begin
      bias_meta <= bias_ok;
      bias_sync <= bias_meta;
      bias_last <= bias_sync;
    end
  end

  // slot length
  function automatic logic [9:0] slot_length(input logic fast_slot);
    return fast_slot ? 10'(FAST_SLOT) : 10'(SLOW_SLOT);
  endfunction

  // frame and hold ends
  logic [9:0] slot;
  logic       frame_end;
  logic       hold_end;

  assign slot      = slot_length(fast);
  assign frame_end = (state == RUN && position == 2 * slot - 1) || (state == LEAD && position == 1);
  assign hold_end  = state == RUN && !quiet && position == 2 * slot - 4;

  // next state
  always_comb begin
    state_next    = state;
    position_next = position + 10'd1;
    quiet_next    = quiet;
    counted_next  = counted;
    fresh_next    = fresh;
    fast_next     = fast;
    trim_next     = trim_q;
    valid_next    = valid;

    if (!enable) begin
      state_next    = IDLE;
      position_next = '0;
      counted_next  = '0;
      fresh_next    = '0;
      valid_next    = 1'b0;
    end else begin
      case (state)
        IDLE: begin
          state_next    = ARMED;
          position_next = '0;
        end

        ARMED: begin
          position_next = '0;
          if (bias_rise) state_next = LEAD;
        end

        default: begin
          if (!bias_sync) begin
            state_next    = ARMED;
            position_next = '0;
            counted_next  = '0;
            fresh_next    = '0;
            valid_next    = 1'b0;
          end else if (frame_end) begin
            state_next    = RUN;
            position_next = '0;
            fast_next     = fast_mode;
            trim_next     = trim;
            quiet_next    = fast_mode != fast || trim != trim_q;
            if (quiet_next && !valid) counted_next = '0;
            if (quiet_next) fresh_next = '0;
          end else if (hold_end) begin
            if (counted != 3'd4) counted_next = counted + 3'd1;
            if (counted == 3'd3) valid_next = 1'b1;
            if (fresh != 2'd3) fresh_next = fresh + 2'd1;
          end
        end
      endcase
    end
  end

  // Outputs are decoded from the next state so that every output leaves a flop.
  logic [9:0] slot_next;
  logic       p1_next, p1e_next, p1y_next, p2_next, hold_next, i8_next, i1_next;

  assign slot_next = slot_length(fast_next);

  // long or short hold
  logic [9:0] hold_start;
  assign hold_start = fresh_next == 2'd3 ? slot_next + slot_next / 2 + slot_next / 4
                                         : slot_next + slot_next / 2;

  // phase decode
  always_comb begin
    p1_next   = 1'b0;
    p1e_next  = 1'b0;
    p1y_next  = 1'b0;
    p2_next   = 1'b0;
    hold_next = 1'b0;
    i8_next   = 1'b0;
    i1_next   = state_next != IDLE;

    case (state_next)
      // CY may still sit anywhere from 0 V to vdd after a long enable-off. The vcm follower
      // sinks only its bias current, so y is shared with vcm for the whole wait rather than
      // a little at each p1y, which from vdd took four frames to settle.
      ARMED: p1y_next = 1'b1;

      LEAD: begin
        p1y_next = 1'b1;
        i8_next = 1'b1;
        i1_next = position_next == 0;
      end

      RUN: begin
        p1_next   = position_next < slot_next - 2;
        p1e_next  = position_next < slot_next - 3;
        p1y_next  = position_next < slot_next / 2;
        p2_next   = position_next >= slot_next && position_next < 2 * slot_next - 2;
        hold_next = !quiet_next && position_next >= hold_start
                    && position_next < 2 * slot_next - 3;
        i8_next   = position_next < slot_next - 1 || position_next >= 2 * slot_next - 2;
        i1_next   = position_next >= slot_next - 2 && position_next < 2 * slot_next - 1;
      end

      default: ;
    endcase
  end

  // registers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= IDLE;
      position <= '0;
      quiet    <= 1'b0;
      counted  <= '0;
      fresh    <= '0;
      en       <= 1'b0;
      fast     <= 1'b0;
      trim_q   <= '0;
      p1       <= 1'b0;
      p1e      <= 1'b0;
      p1y      <= 1'b0;
      p2       <= 1'b0;
      hold     <= 1'b0;
      i8       <= 1'b0;
      i1       <= 1'b0;
      valid    <= 1'b0;
    end else begin
      state    <= state_next;
      position <= position_next;
      quiet    <= quiet_next;
      counted  <= counted_next;
      fresh    <= fresh_next;
      en       <= state_next != IDLE;
      fast     <= fast_next;
      trim_q   <= trim_next;
      p1       <= p1_next;
      p1e      <= p1e_next;
      p1y      <= p1y_next;
      p2       <= p2_next;
      hold     <= hold_next;
      i8       <= i8_next;
      i1       <= i1_next;
      valid    <= valid_next;
    end
  end

endmodule
