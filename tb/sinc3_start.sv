// sinc3 start from X with no clock edge

`timescale 1ns/1ps

// The RTL holds no isolation: the gates that force DOUT and DVALID low while
// RUN is low are transistors on the always-on VDD in cells/dec.spice, outside
// the switched supply that this logic runs on (benches/pd.sp checks them). So
// this case shows what those gates must cover and what they lean on:
//   - before the first CLK edge every output is X (the flip-flops' power-up
//     state), for as long as the clock waits: the isolation covers all 17;
//   - from the first edge with RUN low every output is 0, through the wake's
//     32 edges, so the isolation can open on RUN's rise;
//   - after RUN, DOUT stays 0 until the first word and DVALID stays low for
//     the three fill words.
// failures counts the samples that break the last two.
module sinc3_start;

  localparam real TCLK  = 390.625;   // fs = 2.56 MHz
  localparam int  R     = 128;
  localparam int  WAKE  = 32;        // edges with RUN low after PD falls
  localparam int  FILL  = 3;
  localparam real WAIT  = 10_000.0;  // supply up, no clock yet (ns)

  logic        clk = 1'b0;
  logic        run = 1'b0;
  logic        bs  = 1'b0;
  logic [15:0] dout;
  logic        dvalid;

  sinc3 dut (.clk(clk), .run(run), .bs(bs), .dout(dout), .dvalid(dvalid));

  int unsigned seed = 32'd29;
  int failures = 0;
  int unknown = 0;
  bit clock_on = 1'b0;

  always #(TCLK / 2) if (clock_on) clk = ~clk;

  // Count the outputs that are not 0, once a cycle after the rising edge.
  task automatic expect_low(string phase, int cycles, bit dout_too);
    repeat (cycles) begin
      @(negedge clk);
      if (dvalid !== 1'b0 || (dout_too && dout !== 16'h0000)) begin
        if (failures < 10) $display("%s: DOUT = %h, DVALID = %b at %0t", phase, dout, dvalid, $time);
        failures++;
      end
    end
  endtask

  initial begin
    // supply up, RUN low, the clock held low
    #(WAIT);
    for (int i = 0; i < 16; i++) if ($isunknown(dout[i])) unknown++;
    if ($isunknown(dvalid)) unknown++;
    $display("before the first edge, %0d of 17 outputs are X after %0.0f ns", unknown, WAIT);

    // the wake's edges with RUN low
    $display("clock starts, RUN low for %0d edges", WAKE);
    clock_on = 1'b1;
    expect_low("RUN low", WAKE, 1'b1);

    // RUN 10 ns after the next rising edge, as wake's flip-flop drives it
    @(posedge clk);
    #10 run = 1'b1;
    fork
      forever @(negedge clk) bs = $urandom(seed) % 2;
    join_none
    $display("RUN high: DOUT 0 until the first word, DVALID low for %0d words", FILL);
    expect_low("first word", R - 1, 1'b1);
    expect_low("fill words", FILL * R, 1'b0);
    disable fork;

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
