// Multiplexer of the four channels onto the ADC input

`timescale 1ns / 1ps

// AIN follows the channel whose gate is on. With no gate on it holds its last level,
// and with more than one it takes their mean, as charge sharing would.
module mux_model (
    input  logic [3:0] sel,
    input  real        out0,
    input  real        out1,
    input  real        out2,
    input  real        out3,
    output real        ain
);

  real outputs[4];
  real sum;
  integer count;

  initial ain = 0.0;

  always @(sel or out0 or out1 or out2 or out3) begin
    outputs[0] = out0;
    outputs[1] = out1;
    outputs[2] = out2;
    outputs[3] = out3;
    sum = 0.0;
    count = 0;
    for (int index = 0; index < 4; index++) begin
      if (sel[index] === 1'b1) begin
        sum += outputs[index];
        count++;
      end
    end
    if (count > 0) ain = sum / count;
  end

endmodule
