// Sample-file bench for the channel model

`timescale 1ns / 1ps

module spike_bench;

  localparam integer MAX_SAMPLES = 20000000;

  real vin;
  real vout;
  real value;
  string input_path;
  string output_path;
  integer input_file;
  integer output_file;
  integer count;

  boa_channel dut (
      .vin (vin),
      .vout(vout)
  );

  initial begin
    vin = 0.0;

    // open the files
    if (!$value$plusargs("INPUT=%s", input_path)) $fatal(1, "spike_bench: +INPUT is missing");
    if (!$value$plusargs("OUTPUT=%s", output_path)) $fatal(1, "spike_bench: +OUTPUT is missing");
    input_file = $fopen(input_path, "r");
    if (input_file == 0) $fatal(1, "spike_bench: cannot read %s", input_path);
    output_file = $fopen(output_path, "w");
    if (output_file == 0) $fatal(1, "spike_bench: cannot write %s", output_path);

    // wait for the model, then move half a step off its updates
    wait (dut.ready);
    #(dut.step_ns / 2.0);

    // play one sample a step and record the output it gives
    count = 0;
    while (count < MAX_SAMPLES && $fscanf(input_file, "%f", value) == 1) begin
      vin = value;
      #(dut.step_ns);
      $fwrite(output_file, "%.9e\n", vout);
      count++;
    end

    $fclose(input_file);
    $fclose(output_file);
    if (count == 0) $fatal(1, "spike_bench: %s holds no samples", input_path);
    $display("spike_bench: %0d samples from %s", count, input_path);
    $finish(0);
  end

endmodule
