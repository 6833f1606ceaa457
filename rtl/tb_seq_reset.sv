// Reset and enable test for the channel sequencer

`timescale 1ns / 1ps

module tb_seq_reset;

  localparam real HALF_CLOCK_NS = 1000.0;
  localparam real QUARTER_CLOCK_NS = 500.0;
  // rising edges from the release of RST_N and EN until slot 0 starts
  localparam integer RELEASE_EDGES = 2;
  localparam integer MAX_REPORTED = 20;

  // RST_N and EN reach the outputs through the input buffers, the synchroniser and the
  // output buffers, so the routed netlist gets this long to clear them
  localparam real CLEAR_NS = 20.0;

  logic       CLK = 1'b0;
  logic       RST_N;
  logic       EN;
  logic [3:0] SEL;
  logic [1:0] CH;
  logic       SAMPLE;

  integer     checks = 0;
  integer     failures = 0;

  boa_seq dut (
      .CLK   (CLK),
      .RST_N (RST_N),
      .EN    (EN),
      .SEL   (SEL),
      .CH    (CH),
      .SAMPLE(SAMPLE)
  );

  always #(HALF_CLOCK_NS) CLK = ~CLK;

  // compare every output with its expected value, unknowns included
  task automatic expect_outputs(input string phase, input logic [3:0] sel, input logic [1:0] ch,
                                input logic sample);
    checks++;
    if (SEL !== sel || CH !== ch || SAMPLE !== sample) begin
      failures++;
      if (failures <= MAX_REPORTED)
        $display("tb_seq_reset: FAIL at %t, %s: SEL %b CH %b SAMPLE %b, expected %b %b %b", $realtime, phase, SEL,
                 CH, SAMPLE, sel, ch, sample);
    end
  endtask

  // hold for some clocks, outputs low throughout
  task automatic idle_clocks(input string phase, input integer count);
    for (int clock = 0; clock < count; clock++) begin
      @(posedge CLK);
      #(QUARTER_CLOCK_NS) expect_outputs(phase, 4'b0000, 2'd0, 1'b0);
      @(negedge CLK);
      #(QUARTER_CLOCK_NS) expect_outputs(phase, 4'b0000, 2'd0, 1'b0);
    end
  endtask

  // run some clocks from a release, each output as the slot table gives it
  task automatic run_clocks(input string phase, input integer count);
    integer clock;
    integer slot;
    integer step;
    logic [3:0] sel;
    logic [1:0] ch;
    logic sample;
    for (int edge_count = 1; edge_count <= count; edge_count++) begin
      @(posedge CLK);
      clock = edge_count - RELEASE_EDGES;
      if (clock < 0) begin
        sel = 4'b0000;
        ch = 2'd0;
        sample = 1'b0;
      end else begin
        slot = (clock / 4) % 4;
        step = clock % 4;
        ch = slot[1:0];
        sel = step == 0 ? 4'b0000 : 4'b0001 << slot;
        sample = step == 3;
      end
      #(QUARTER_CLOCK_NS) expect_outputs(phase, sel, ch, sample);
      @(negedge CLK);
      #(QUARTER_CLOCK_NS) expect_outputs(phase, sel, ch, sample);
    end
  endtask

  initial begin
    $timeformat(-6, 3, " us", 14);
    RST_N = 1'bx;
    EN = 1'bx;

    // assert reset with EN unknown, as at power-up
    $display("tb_seq_reset: reset with EN unknown");
    #(300) RST_N = 1'b0;
    #(CLEAR_NS) expect_outputs("reset asserted", 4'b0000, 2'd0, 1'b0);
    idle_clocks("reset, EN unknown", 4);

    // hold each input low alone
    $display("tb_seq_reset: reset with EN low, then high");
    #(QUARTER_CLOCK_NS) EN = 1'b0;
    idle_clocks("reset, EN low", 4);
    #(QUARTER_CLOCK_NS) EN = 1'b1;
    idle_clocks("reset, EN high", 4);
    $display("tb_seq_reset: reset released with EN low");
    #(QUARTER_CLOCK_NS) EN = 1'b0;
    RST_N = 1'b1;
    idle_clocks("EN low", 8);

    // run three frames and a half from EN
    $display("tb_seq_reset: EN raised, three frames and a half");
    #(QUARTER_CLOCK_NS) EN = 1'b1;
    run_clocks("first run", 56 + RELEASE_EDGES);

    // drop EN in the middle of a slot, with SEL high
    $display("tb_seq_reset: EN dropped within a slot, then raised");
    @(posedge CLK);
    #(700) EN = 1'b0;
    #(CLEAR_NS) expect_outputs("EN dropped", 4'b0000, 2'd0, 1'b0);
    idle_clocks("EN low after run", 6);
    #(QUARTER_CLOCK_NS) EN = 1'b1;
    run_clocks("second run", 40 + RELEASE_EDGES);

    // assert reset on a SAMPLE clock
    $display("tb_seq_reset: reset asserted on a SAMPLE clock, then released");
    wait (SAMPLE === 1'b1);
    #(300) RST_N = 1'b0;
    #(CLEAR_NS) expect_outputs("reset on SAMPLE", 4'b0000, 2'd0, 1'b0);
    idle_clocks("reset after run", 3);
    #(QUARTER_CLOCK_NS) RST_N = 1'b1;
    run_clocks("third run", 36 + RELEASE_EDGES);

    // pulse EN low between two edges
    $display("tb_seq_reset: EN low for a part of one clock");
    @(posedge CLK);
    #(200) EN = 1'b0;
    #(CLEAR_NS) expect_outputs("EN pulse", 4'b0000, 2'd0, 1'b0);
    #(300) EN = 1'b1;
    run_clocks("run after EN pulse", 20 + RELEASE_EDGES);

    $display("tb_seq_reset: %0d checks", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
