// Sequencer around four channel models, self-checking

`timescale 1ns / 1ps

module tb_seq_array;

  localparam real PI = 3.14159265358979323846;
  localparam integer CHANNELS = 4;
  localparam integer SLOT_CLOCKS = 4;
  localparam integer FRAMES = 8;

  // clock edges fall a quarter step off the models' updates and half a clock apart
  localparam real CLOCK_PHASE_NS = 250.0;
  localparam real HALF_CLOCK_NS = 1000.0;
  localparam real CHECK_DELAY_NS = 500.0;

  // each channel's tone: 500 uVpp, 700 Hz to 1.9 kHz, phases apart
  localparam real AMPLITUDE_V = 250.0e-6;
  localparam real FIRST_HZ = 700.0;
  localparam real SPACING_HZ = 400.0;

  // time constants of the slower servo to wait before the run, as the model's measure bench does
  localparam real SETTLE_TAUS = 12.0;
  localparam integer MAX_SETTLE_STEPS = 1000000;

  // clocks from the release until SEL first rises
  localparam integer MAX_START_CLOCKS = 4;

  // A sample is the named channel's output to within IDENTITY_V, and the channels
  // must lie DISTINCT_V apart at that instant, or the sample's origin is undecided.
  localparam real IDENTITY_V = 1.0e-9;
  localparam real DISTINCT_V = 1.0e-6;
  localparam integer MAX_REPORTED = 20;

  logic CLK = 1'b0;
  logic RST_N;
  logic EN;
  logic [3:0] SEL;
  logic [1:0] CH;
  logic SAMPLE;

  real vin[CHANNELS];
  real vout[CHANNELS];
  real ain;
  real step_ns;
  integer settle_steps;

  // checker state
  bit checking = 0;
  bit started = 0;
  integer position = 0;
  integer slot_channel = 0;
  integer start_clocks = 0;
  integer frames_done = 0;
  integer samples[CHANNELS];
  integer checks = 0;
  integer failures = 0;

  array_model array (
      .CLK   (CLK),
      .RST_N (RST_N),
      .EN    (EN),
      .vin0  (vin[0]),
      .vin1  (vin[1]),
      .vin2  (vin[2]),
      .vin3  (vin[3]),
      .vout0 (vout[0]),
      .vout1 (vout[1]),
      .vout2 (vout[2]),
      .vout3 (vout[3]),
      .ain   (ain),
      .SEL   (SEL),
      .CH    (CH),
      .SAMPLE(SAMPLE)
  );

  initial begin
    #(CLOCK_PHASE_NS);
    forever #(HALF_CLOCK_NS) CLK = ~CLK;
  end

  function automatic real tone(input integer index, input real time_s);
    return AMPLITUDE_V * $sin(2.0 * PI * (FIRST_HZ + SPACING_HZ * index) * time_s + PI * index / 4.0);
  endfunction

  task automatic fail(input string message);
    failures++;
    if (failures <= MAX_REPORTED) $display("tb_seq_array: FAIL at %t: %s", $realtime, message);
  endtask

  // break before make, at every change of SEL
  always @(SEL) begin
    if (checking && $countones(SEL) > 1) fail($sformatf("SEL %b has more than one gate on", SEL));
  end

  // each clock of the run against the slot table
  task automatic check_clock();
    checks++;
    if ($isunknown(SEL) || $isunknown(CH) || $isunknown(SAMPLE)) begin
      fail($sformatf("unknown output: SEL %b CH %b SAMPLE %b", SEL, CH, SAMPLE));
      return;
    end

    // wait for the first slot, which shows once SEL rises
    if (!started) begin
      if (SEL == 4'b0000) begin
        if (SAMPLE !== 1'b0 || CH !== 2'd0) fail($sformatf("CH %b SAMPLE %b before the first slot", CH, SAMPLE));
        start_clocks++;
        if (start_clocks > MAX_START_CLOCKS) fail("SEL has not risen since the release");
        return;
      end
      if (CH != 2'd0) fail($sformatf("the first slot is channel %0d", CH));
      started = 1;
      position = 2;
      slot_channel = CH;
    end else begin
      position++;

      // a new slot: the last one took four clocks, and the next channel follows
      if (CH != slot_channel) begin
        if (position != SLOT_CLOCKS + 1)
          fail($sformatf("the slot of channel %0d took %0d clocks", slot_channel, position - 1));
        if (CH != (slot_channel + 1) % CHANNELS) fail($sformatf("channel %0d follows channel %0d", CH, slot_channel));
        if (slot_channel == CHANNELS - 1) frames_done++;
        position = 1;
        slot_channel = CH;
      end else if (position > SLOT_CLOCKS) begin
        fail($sformatf("the slot of channel %0d runs past %0d clocks", slot_channel, SLOT_CLOCKS));
      end
    end

    // dead first clock, then the gate of CH alone, and SAMPLE on the last clock
    if (position == 1 && SEL != 4'b0000) fail($sformatf("SEL %b on the first clock of the slot of channel %0d", SEL, CH));
    if (position > 1 && SEL != 4'b0001 << CH) fail($sformatf("SEL %b in the slot of channel %0d", SEL, CH));
    if (SAMPLE != (position == SLOT_CLOCKS)) fail($sformatf("SAMPLE %b on clock %0d of a slot", SAMPLE, position));
  endtask

  // ADC sample on the falling edge within SAMPLE's clock
  always @(negedge CLK) begin
    if (checking && SAMPLE === 1'b1 && !$isunknown(CH)) begin
      checks++;
      samples[CH]++;
      if ($abs(ain - vout[CH]) > IDENTITY_V)
        fail($sformatf("the sample %.6f V is not channel %0d's output %.6f V", ain, CH, vout[CH]));
      for (int other = 0; other < CHANNELS; other++) begin
        if (other != CH && $abs(vout[other] - vout[CH]) <= DISTINCT_V)
          fail($sformatf("channels %0d and %0d are too close to tell apart", other, CH));
      end
    end
  end

  // assert reset after time 0, so that its edge reaches the registers
  initial begin
    #(1) RST_N = 1'b0;
    EN = 1'b0;
  end

  initial begin
    $timeformat(-6, 3, " us", 14);
    for (int index = 0; index < CHANNELS; index++) begin
      vin[index] = 0.0;
      samples[index] = 0;
    end

    // wait for the models, then move half a step off their updates
    wait (array.ready);
    step_ns = array.channel0.step_ns;
    settle_steps = $rtoi($ceil(SETTLE_TAUS / (2.0 * PI * (array.channel0.f_y_hz < array.channel0.f_x_hz ?
                                                      array.channel0.f_y_hz : array.channel0.f_x_hz)) /
                               (step_ns * 1.0e-9)));
    if (settle_steps > MAX_SETTLE_STEPS) settle_steps = MAX_SETTLE_STEPS;
    #(step_ns / 2.0);

    // settle the channels on their tones, the sequencer held in reset
    $display("tb_seq_array: settling four channels for %0d steps of %.0f ns", settle_steps, step_ns);
    fork
      forever begin
        for (int index = 0; index < CHANNELS; index++) vin[index] = tone(index, $realtime * 1.0e-9);
        #(step_ns);
      end
    join_none
    #(settle_steps * step_ns);
    if (SEL !== 4'b0000 || CH !== 2'd0 || SAMPLE !== 1'b0) fail("outputs are not low in reset");

    // release between two edges and check every clock
    $display("tb_seq_array: sequencer released, %0d frames", FRAMES);
    @(negedge CLK);
    RST_N = 1'b1;
    EN = 1'b1;
    checking = 1;
    for (int clock = 0; clock < MAX_START_CLOCKS + 1 + FRAMES * CHANNELS * SLOT_CLOCKS && frames_done < FRAMES;
         clock++) begin
      @(posedge CLK);
      #(CHECK_DELAY_NS) check_clock();
    end
    checking = 0;

    // every channel sampled once a frame
    if (frames_done != FRAMES) fail($sformatf("%0d frames of %0d ran", frames_done, FRAMES));
    for (int index = 0; index < CHANNELS; index++) begin
      $display("tb_seq_array: channel %0d, %0d samples", index, samples[index]);
      if (samples[index] != FRAMES) fail($sformatf("channel %0d has %0d samples", index, samples[index]));
    end

    $display("tb_seq_array: %0d checks", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
