// boa-probe channel sequencer

`timescale 1ns / 1ps

// Each channel gets a slot of four clocks, channels 0, 1, 2 and 3 in turn.
// At 500 kHz a slot is 8 us and a frame of four slots is 32 us, so each
// channel is sampled at 31.25 kS/s.
//
//   clock of the slot   0      1      2      3
//   SEL                 0000   one-hot, the bit of CH
//   SAMPLE              0      0      0      1
//   CH                  the slot's channel on all four clocks
//
// SEL stays low for the slot's first clock, so that one transmission gate
// opens a whole clock before the next one closes.
//
// RST_N and EN clear every register at once, and their release passes two
// flip-flops first, since either may change at any time against CLK. The
// first slot, channel 0, then starts on the second rising edge after both
// are high, and its SEL bit rises one clock later.

module boa_seq (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EN,
    output logic [3:0] SEL,
    output logic [1:0] CH,
    output logic       SAMPLE
);

  logic       clear_n;
  logic [1:0] release_sync;
  logic       run_n;
  logic [1:0] step;

  // clear at once, release on the clock
  assign clear_n = RST_N & EN;

  always_ff @(posedge CLK or negedge clear_n) begin
    if (!clear_n) release_sync <= 2'b00;
    else release_sync <= {release_sync[0], 1'b1};
  end

  assign run_n = release_sync[1];

  // slot counter and registered outputs
  // Each output is the register itself, so SEL never glitches.
  always_ff @(posedge CLK or negedge run_n) begin
    if (!run_n) begin
      step   <= 2'd0;
      CH     <= 2'd0;
      SEL    <= 4'b0000;
      SAMPLE <= 1'b0;
    end else begin
      step   <= step + 2'd1;
      SAMPLE <= step == 2'd2;
      if (step == 2'd3) begin
        CH  <= CH + 2'd1;
        SEL <= 4'b0000;
      end else begin
        SEL <= 4'b0001 << CH;
      end
    end
  end

endmodule
