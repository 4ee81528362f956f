`timescale 1ns/1ps

// vref_seq against its reference model
module vref_seq_tb;

  // stimulus and outputs
  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       enable = 1'b0;
  logic       fast_mode = 1'b0;
  logic [3:0] trim = 4'd0;
  logic       bias_ok = 1'b0;

  wire        en, fast, p1, p1e, p1y, p2, hold, i8, i1, valid;
  wire  [3:0] trim_q;
  wire [13:0] all_outputs = {en, fast, trim_q, p1, p1e, p1y, p2, hold, i8, i1, valid};

  vref_seq dut (
      .clk(clk), .rst_n(rst_n), .enable(enable), .fast_mode(fast_mode), .trim(trim),
      .bias_ok(bias_ok), .en(en), .fast(fast), .trim_q(trim_q), .p1(p1), .p1e(p1e), .p1y(p1y),
      .p2(p2),
      .hold(hold), .i8(i8), .i1(i1), .valid(valid)
  );

  always #5 clk = ~clk;

  // slots and limits
  localparam int FAST_SLOT = 25;
  localparam int SLOW_SLOT = 500;
  localparam int SYNC_STAGES = 2;
  localparam int MAX_MESSAGES = 20;

  // The bench needs about 12 300 clocks. This limit only ends a stuck wait.
  localparam int MAX_CLOCKS = 60_000;

  // failure count and messages
  int failures = 0;
  int messages = 0;
  bit reset_seen = 1'b0;

  task automatic fail(input string what);
    failures++;
    if (messages < MAX_MESSAGES) $display("FAIL at %0t: %s", $time, what);
    messages++;
  endtask

  // watchdog
  initial begin
    repeat (MAX_CLOCKS) @(posedge clk);
    fail($sformatf("bench still running after %0d clocks", MAX_CLOCKS));
    $display("failures = %0d", failures);
    $display("min_dead_clocks = 0");
    $finish;
  end

  function automatic bit in_range(input int value, input int low, input int high);
    return value >= low && value <= high;
  endfunction

  // ------------------------------------------------------------------
  // reference model in absolute clocks
  // ------------------------------------------------------------------

  typedef enum int {OFF, WAITING, RUNNING} mode_t;

  // model state
  mode_t    model_mode;
  int       edge_count;
  int       next_start;
  int       frame_start;
  int       frame_slot;
  bit       in_frame;
  bit       frame_quiet;
  int       counted;
  int       fresh;
  bit       model_valid;
  bit       model_fast;
  bit [3:0] model_trim;
  bit [SYNC_STAGES+1:0] bias_history;
  bit       stopped;

  // expected outputs
  bit       exp_en, exp_fast, exp_p1, exp_p1e, exp_p1y, exp_p2, exp_hold, exp_i8, exp_i1, exp_valid;
  bit [3:0] exp_trim;

  task automatic model_reset();
    model_mode   = OFF;
    next_start   = 0;
    frame_start  = 0;
    frame_slot   = SLOW_SLOT;
    in_frame     = 1'b0;
    frame_quiet  = 1'b0;
    counted      = 0;
    fresh        = 0;
    model_valid  = 1'b0;
    model_fast   = 1'b0;
    model_trim   = 4'd0;
    bias_history = '0;
    stopped      = 1'b1;
    predict();
  endtask

  // outputs from frame offsets
  task automatic predict();
    int offset, to_next;

    exp_en    = model_mode != OFF;
    exp_fast  = model_fast;
    exp_trim  = model_trim;
    exp_valid = model_valid;
    exp_p1    = 1'b0;
    exp_p1e   = 1'b0;
    exp_p1y   = 1'b0;
    exp_p2    = 1'b0;
    exp_hold  = 1'b0;
    exp_i8    = 1'b0;
    exp_i1    = model_mode != OFF;

    // y follows vcm from enable until the first frame
    exp_p1y   = model_mode == WAITING || (model_mode == RUNNING && !in_frame);

    if (model_mode == RUNNING) begin
      to_next = next_start - edge_count;
      exp_i8  = to_next <= 2;
      exp_i1  = to_next != 1;

      if (in_frame) begin
        offset   = edge_count - frame_start;
        exp_p1   = in_range(offset, 0, frame_slot - 3);
        exp_p1e  = in_range(offset, 0, frame_slot - 4);
        exp_p1y  = in_range(offset, 0, frame_slot / 2 - 1);
        exp_p2   = in_range(offset, frame_slot, 2 * frame_slot - 3);
        exp_hold = !frame_quiet && in_range(offset, frame_slot + frame_slot / 2
                                             + (fresh >= 3 ? frame_slot / 4 : 0), 2 * frame_slot - 4);
        if (offset <= frame_slot - 2) exp_i8 = 1'b1;
        if (offset <= frame_slot - 3) exp_i1 = 1'b0;
      end
    end
  endtask

  // one clock of the model
  task automatic model_step();
    bit synced_now, synced_before, change;

    edge_count++;
    bias_history  = {bias_history[SYNC_STAGES:0], bias_ok};
    synced_now    = bias_history[SYNC_STAGES];
    synced_before = bias_history[SYNC_STAGES+1];
    stopped       = 1'b0;

    if (!enable) begin
      stopped     = model_mode != OFF;
      model_mode  = OFF;
      counted     = 0;
      fresh       = 0;
      model_valid = 1'b0;
    end else if (model_mode == OFF) begin
      model_mode = WAITING;
    end else if (model_mode == WAITING) begin
      if (synced_now && !synced_before) begin
        model_mode = RUNNING;
        in_frame   = 1'b0;
        next_start = edge_count + 2;
      end
    end else if (!synced_now) begin
      stopped     = 1'b1;
      model_mode  = WAITING;
      counted     = 0;
      fresh       = 0;
      model_valid = 1'b0;
    end else begin
      // frame start
      if (edge_count == next_start) begin
        change      = fast_mode != model_fast || trim != model_trim;
        frame_quiet = change;
        if (change && !model_valid) counted = 0;
        if (change) fresh = 0;
        model_fast  = fast_mode;
        model_trim  = trim;
        frame_slot  = fast_mode ? FAST_SLOT : SLOW_SLOT;
        in_frame    = 1'b1;
        frame_start = edge_count;
        next_start  = edge_count + 2 * frame_slot;
      end

      // end of a hold pulse
      if (in_frame && !frame_quiet && edge_count - frame_start == 2 * frame_slot - 3) begin
        counted++;
        fresh++;
        if (counted >= 4) model_valid = 1'b1;
      end
    end

    predict();
  endtask

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) model_reset();
    else model_step();
  end

  // ------------------------------------------------------------------
  // checks in mid-clock
  // ------------------------------------------------------------------

  int  sample_count = 0;
  int  p1_fall_at = -1, p2_fall_at = -1;
  int  last_phase = 0;
  int  min_dead_12 = -1, min_dead_21 = -1;
  int  p1_rises = 0, hold_falls = 0;
  bit  prev_en, prev_p1, prev_p1e, prev_p1y, prev_p2, prev_hold, prev_i8, prev_i1, prev_valid;

  always @(negedge rst_n) reset_seen = 1'b1;

  task automatic compare(input string name, input logic actual, input bit expected);
    if (actual !== expected)
      fail($sformatf("%s is %b, model %b", name, actual, expected));
  endtask

  task automatic note_dead(inout int least, input int gap, input string direction);
    if (least < 0 || gap < least) least = gap;
    if (gap < 2) fail($sformatf("dead time %s is %0d clocks", direction, gap));
  endtask

  always @(negedge clk) begin
    if (reset_seen) begin
      sample_count++;

      // unknown outputs
      if ($isunknown(all_outputs))
        fail("unknown value on an output");

      // against the model
      compare("en", en, exp_en);
      compare("fast", fast, exp_fast);
      if (trim_q !== exp_trim) fail($sformatf("trim_q is %b, model %b", trim_q, exp_trim));
      compare("p1", p1, exp_p1);
      compare("p1e", p1e, exp_p1e);
      compare("p1y", p1y, exp_p1y);
      compare("p2", p2, exp_p2);
      compare("hold", hold, exp_hold);
      compare("i8", i8, exp_i8);
      compare("i1", i1, exp_i1);
      compare("valid", valid, exp_valid);

      // phases apart
      if (p1 && p2) fail("p1 and p2 high together");

      if (prev_p1 && !p1) p1_fall_at = sample_count;
      if (prev_p2 && !p2) p2_fall_at = sample_count;
      if (!prev_p2 && p2 && last_phase == 1) note_dead(min_dead_12, sample_count - p1_fall_at, "p1 to p2");
      if (!prev_p1 && p1 && last_phase == 2) note_dead(min_dead_21, sample_count - p2_fall_at, "p2 to p1");
      if (p1) last_phase = 1;
      if (p2) last_phase = 2;

      // nesting of the phases
      if (p1e && !p1) fail("p1e high outside p1");
      if (p1y && !p1e && model_mode == RUNNING && in_frame) fail("p1y high outside p1e in a frame");
      if (p1y && (p2 || hold)) fail("p1y high with p2 or hold");
      if (prev_p1e && !p1e && prev_p1y && !stopped) fail("p1y still high when p1e fell");
      if (!prev_p1 && p1 && !p1y) fail("p1y did not rise with p1");
      if (!prev_p1 && p1 && !p1e) fail("p1e did not rise with p1");
      if (prev_p1 && !p1 && prev_p1e && !stopped) fail("p1e still high in the last clock of p1");
      if (hold && !p2) fail("hold high outside p2");
      if (prev_p2 && !p2 && prev_hold && !stopped) fail("hold still high in the last clock of p2");

      // unit enables, make before break
      if (en && !i8 && !i1) fail("i8 and i1 both low while enabled");
      if (prev_i1 && !i1 && !stopped && !(prev_i8 && i8)) fail("i1 fell without i8 high");
      if (prev_i8 && !i8 && !stopped && !(prev_i1 && i1)) fail("i8 fell without i1 high");
      if ((prev_i8 != i8 || prev_i1 != i1) && (p1 || p2)) fail("unit enable switched during a phase");
      if (!prev_en && en && !i1) fail("i1 did not rise with en");
      if (!en && (p1 || p1e || p1y || p2 || hold || i8 || i1 || valid)) fail("output high while en is low");

      // frame count and valid
      if (!prev_p1 && p1) p1_rises++;
      if (prev_hold && !hold) hold_falls++;
      if (!prev_valid && valid && !prev_hold) fail("valid rose away from the end of a hold pulse");

      // previous values
      prev_en    = en;
      prev_p1    = p1;
      prev_p1e   = p1e;
      prev_p1y   = p1y;
      prev_p2    = p2;
      prev_hold  = hold;
      prev_i8    = i8;
      prev_i1    = i1;
      prev_valid = valid;
    end
  end

  // ------------------------------------------------------------------
  // stimulus on falling edges
  // ------------------------------------------------------------------

  task automatic clocks(input int count);
    repeat (count) @(negedge clk);
  endtask

  // reset with outputs checked
  task automatic reset_now(input string when, input int after);
    rst_n = 1'b0;
    #1;
    if ($isunknown(all_outputs) || all_outputs !== '0)
      fail($sformatf("outputs not all zero with reset applied %s", when));
    clocks(3);
    rst_n = 1'b1;
    clocks(after);
  endtask

  // reset between cases
  task automatic apply_reset();
    @(negedge clk);
    enable    = 1'b0;
    bias_ok   = 1'b0;
    fast_mode = 1'b0;
    trim      = 4'd0;
    #2 reset_now("between cases", 2);
  endtask

  // frames from mark to valid
  task automatic expect_valid(input int frames, input int mark, input string label);
    int waited;
    waited = 0;
    while (!valid && waited < 200_000) begin
      clocks(1);
      waited++;
    end
    if (!valid) fail($sformatf("%s: valid never rose", label));
    else if (p1_rises - mark != frames)
      fail($sformatf("%s: valid after %0d frames, expected %0d", label, p1_rises - mark, frames));
    else $display("%s: valid after %0d frames at %0t", label, frames, $time);
  endtask

  // no frames allowed
  task automatic expect_no_frames(input int count, input string label);
    int mark;
    mark = p1_rises;
    clocks(count);
    if (p1_rises != mark) fail($sformatf("%s: frames ran without a fresh bias_ok edge", label));
  endtask

  // Frames must wait for a fresh bias_ok edge after enable has been low, even when bias_ok
  // stayed high throughout.
  task automatic enable_pulse(input int off_clocks, input string label);
    int mark;
    enable = 1'b0;
    clocks(off_clocks);
    enable = 1'b1;
    expect_no_frames(200, label);
    bias_ok = 1'b0;
    clocks(10);
    mark    = p1_rises;
    bias_ok = 1'b1;
    expect_valid(4, mark, label);
  endtask

  // enable off, then bias_ok
  task automatic switch_off();
    enable = 1'b0;
    clocks(3);
    bias_ok = 1'b0;
    clocks(20);
  endtask

  // start, bias_ok delayed
  task automatic start(input bit mode, input bit [3:0] code, input int frames, input string label);
    int mark;
    fast_mode = mode;
    trim      = code;
    enable    = 1'b1;
    clocks(150);
    if (!p1y) fail($sformatf("%s: p1y low while waiting for bias_ok", label));
    mark    = p1_rises;
    bias_ok = 1'b1;
    expect_valid(frames, mark, label);
  endtask

  // middle of next phase 1
  task automatic mid_phase1();
    @(posedge p1);
    clocks(5);
  endtask

  // valid must stay high
  task automatic check_valid_held(input int count, input string label);
    repeat (count) begin
      clocks(1);
      if (!valid) begin
        fail($sformatf("%s: valid dropped", label));
        return;
      end
    end
  endtask

  // ------------------------------------------------------------------
  // cases
  // ------------------------------------------------------------------

  int mark, holds_before;

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // reset at power-up
    #1 reset_now("at power-up", 2);

    // The first frame of a fast start is a change of mode, so valid takes five frames.
    start(1'b1, 4'd0, 5, "fast start");
    clocks(3 * 2 * FAST_SLOT);
    switch_off();

    // slow start from reset
    apply_reset();
    start(1'b0, 4'd0, 4, "slow start");
    clocks(2 * SLOW_SLOT);
    switch_off();

    // mode change with valid high
    start(1'b1, 4'd0, 5, "fast restart");
    mid_phase1();
    holds_before = hold_falls;
    fast_mode = 1'b0;
    check_valid_held(2 * FAST_SLOT + 2 * SLOW_SLOT, "mode change to slow");
    if (hold_falls != holds_before + 1) fail("mode change: hold pulse in the changed frame");
    mid_phase1();
    fast_mode = 1'b1;
    check_valid_held(2 * SLOW_SLOT + 4 * FAST_SLOT, "mode change to fast");

    // trim change with valid high
    mid_phase1();
    holds_before = hold_falls;
    trim = 4'd9;
    check_valid_held(4 * FAST_SLOT, "trim change");
    if (hold_falls != holds_before + 1) fail("trim change: hold pulse in the changed frame");
    switch_off();

    // A trim change in frame 4, before valid, restarts the count, so valid takes eight frames.
    fast_mode = 1'b1;
    trim      = 4'd9;
    enable    = 1'b1;
    clocks(150);
    mark    = p1_rises;
    bias_ok = 1'b1;
    wait (p1_rises == mark + 3);
    clocks(5);
    trim = 4'd4;
    wait (p1_rises == mark + 5);
    if (valid) fail("trim change in frame 4: valid rose after that frame");
    expect_valid(8, mark, "trim change in frame 4");
    switch_off();

    // new trim at first frame
    start(1'b1, 4'd12, 5, "new trim at first frame");
    clocks(4 * FAST_SLOT);

    // bias_ok loss and return
    mid_phase1();
    bias_ok = 1'b0;
    clocks(SYNC_STAGES + 2);
    if (valid || p1 || p1e || p2 || hold || i8 || !i1)
      fail("bias_ok loss: frames did not stop");
    expect_no_frames(100, "bias_ok loss");
    mark    = p1_rises;
    bias_ok = 1'b1;
    expect_valid(4, mark, "bias_ok return");
    clocks(2 * FAST_SLOT);

    // enable off for 50 ns
    enable_pulse(5, "enable off 50 ns");

    // enable off for 1 us
    enable = 1'b0;
    clocks(3);
    bias_ok = 1'b0;
    clocks(97);
    enable = 1'b1;
    expect_no_frames(150, "enable off 1 us");
    mark    = p1_rises;
    bias_ok = 1'b1;
    expect_valid(4, mark, "enable off 1 us");

    // bias_ok high at enable
    enable_pulse(20, "bias_ok high at enable");

    // reset mid-frame
    mid_phase1();
    #3 reset_now("mid-frame", 20);
    switch_off();

    // figures
    if (min_dead_12 < 0 || min_dead_21 < 0) fail("no dead time seen in one direction");
    $display("least dead time: %0d clocks p1 to p2, %0d clocks p2 to p1", min_dead_12, min_dead_21);
    $display("failures = %0d", failures);
    $display("min_dead_clocks = %0d",
             (min_dead_12 < 0 || min_dead_21 < 0) ? 0 :
             (min_dead_12 < min_dead_21 ? min_dead_12 : min_dead_21));
    $finish;
  end

endmodule
