// Array record bench: four channel models, the sequencer and the ADC's samples

`timescale 1ns / 1ps

module array_bench;

  localparam integer CHANNELS = 4;
  localparam integer MAX_STEPS = 20000000;

  // clock edges fall a quarter step off the models' updates
  localparam real CLOCK_PHASE_NS = 250.0;
  localparam real HALF_CLOCK_NS = 1000.0;

  logic CLK = 1'b0;
  logic RST_N;
  logic EN;
  logic [3:0] SEL;
  logic [1:0] CH;
  logic SAMPLE;

  real vin[CHANNELS];
  real vout[CHANNELS];
  real value[CHANNELS];
  real ain;
  string input_path;
  string output_path;
  integer input_file;
  integer output_file;
  integer steps = 0;
  integer samples = 0;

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

  // ADC sample on the falling edge within SAMPLE's clock: channel, time in ns, level
  always @(negedge CLK) begin
    if (SAMPLE === 1'b1) begin
      if ($isunknown(CH)) $fatal(1, "array_bench: CH is unknown at a sample");
      $fwrite(output_file, "%0d %.1f %.9e\n", CH, $realtime, ain);
      samples++;
    end
  end

  // assert reset after time 0, so that its edge reaches the registers
  initial begin
    #(1) RST_N = 1'b0;
    EN = 1'b0;
  end

  initial begin
    for (int index = 0; index < CHANNELS; index++) vin[index] = 0.0;

    // open the files
    if (!$value$plusargs("INPUT=%s", input_path)) $fatal(1, "array_bench: +INPUT is missing");
    if (!$value$plusargs("OUTPUT=%s", output_path)) $fatal(1, "array_bench: +OUTPUT is missing");
    input_file = $fopen(input_path, "r");
    if (input_file == 0) $fatal(1, "array_bench: cannot read %s", input_path);
    output_file = $fopen(output_path, "w");
    if (output_file == 0) $fatal(1, "array_bench: cannot write %s", output_path);

    // wait for the models, move half a step off their updates, and start the sequencer with them
    wait (array.ready);
    #(array.channel0.step_ns / 2.0);
    if (RST_N !== 1'b0) $fatal(1, "array_bench: reset is not asserted before the release");
    RST_N = 1'b1;
    EN = 1'b1;

    // play one line of four inputs a step
    while (steps < MAX_STEPS && $fscanf(input_file, "%f %f %f %f", value[0], value[1], value[2], value[3]) == 4) begin
      for (int index = 0; index < CHANNELS; index++) vin[index] = value[index];
      #(array.channel0.step_ns);
      steps++;
    end

    $fclose(input_file);
    $fclose(output_file);
    if (steps == 0) $fatal(1, "array_bench: %s holds no samples", input_path);
    $display("array_bench: %0d steps from %s, %0d ADC samples into %s", steps, input_path, samples, output_path);
    $finish(0);
  end

endmodule
