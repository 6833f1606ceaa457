// Four channel models, the multiplexer and the sequencer

`timescale 1ns / 1ps

// The array's model: each channel model's output reaches AIN through the
// multiplexer model while the sequencer's SEL holds its gate on.
module array_model (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EN,
    input  real        vin0,
    input  real        vin1,
    input  real        vin2,
    input  real        vin3,
    output real        vout0,
    output real        vout1,
    output real        vout2,
    output real        vout3,
    output real        ain,
    output logic [3:0] SEL,
    output logic [1:0] CH,
    output logic       SAMPLE
);

  boa_channel channel0 (.vin(vin0), .vout(vout0));
  boa_channel channel1 (.vin(vin1), .vout(vout1));
  boa_channel channel2 (.vin(vin2), .vout(vout2));
  boa_channel channel3 (.vin(vin3), .vout(vout3));

  mux_model multiplexer (
      .sel (SEL),
      .out0(vout0),
      .out1(vout1),
      .out2(vout2),
      .out3(vout3),
      .ain (ain)
  );

  boa_seq sequencer (
      .CLK   (CLK),
      .RST_N (RST_N),
      .EN    (EN),
      .SEL   (SEL),
      .CH    (CH),
      .SAMPLE(SAMPLE)
  );

  // every channel model has read its parameters
  wire ready = channel0.ready && channel1.ready && channel2.ready && channel3.ready;

endmodule
