// Reset test of the control logic: no output may be unknown after reset.

`timescale 1ns/10ps

module reset_tb;

  // PORT TIMING
  localparam real SETUP_NS       = 2.0;
  localparam real HOLD_NS        = 2.0;
  localparam real STROBE_HIGH_NS = 10.0;
  localparam real PERIOD_NS      = 40.0;
  localparam real EDGE_NS        = 20.0;
  localparam real SETTLE_NS      = 0.1;

  logic       strobe;
  logic       rst_n;
  logic [6:0] word;
  logic [5:0] trim;
  wire  [4:0] q;
  wire  [4:0] b;
  wire  [5:0] t;

  dumshift_ctrl dut (
      .strobe(strobe), .rst_n(rst_n), .word(word), .trim(trim), .q(q), .b(b), .t(t));

  bit armed;
  int observations;
  int unknowns;

  // OBSERVATION
  task automatic observe(input string when);
    observations += 3;
    if ($isunknown(q)) begin
      unknowns++;
      $display("UNKNOWN %0.1f ns: %s: q %b", $realtime, when, q);
    end
    if ($isunknown(b)) begin
      unknowns++;
      $display("UNKNOWN %0.1f ns: %s: b %b", $realtime, when, b);
    end
    if ($isunknown(t)) begin
      unknowns++;
      $display("UNKNOWN %0.1f ns: %s: t %b", $realtime, when, t);
    end
  endtask

  // Every change of an output after the first reset is observed as well,
  // so an X between checkpoints counts too.
  always @(q or b or t)
    if (armed) observe("output change");

  // LOAD THROUGH STROBE
  // The inputs are unknown everywhere outside the setup and hold window.
  task automatic load(input logic [6:0] code, input logic [5:0] trim_code, input string name);
    string label;
    label = $sformatf("%s, word %0d trim %0d", name, code, trim_code);
    word = 7'bx;
    trim = 6'bx;
    #(EDGE_NS - SETUP_NS);
    word = code;
    trim = trim_code;
    #(SETUP_NS - SETTLE_NS);
    observe({label, ", before the edge"});
    #(SETTLE_NS);
    strobe = 1;
    #(SETTLE_NS);
    observe({label, ", after the edge"});
    #(HOLD_NS - SETTLE_NS);
    word = 7'bx;
    trim = 6'bx;
    #(SETTLE_NS);
    observe({label, ", after the hold"});
    #(STROBE_HIGH_NS - HOLD_NS - SETTLE_NS);
    strobe = 0;
    #(SETTLE_NS);
    observe({label, ", after the falling edge"});
    #(PERIOD_NS - EDGE_NS - STROBE_HIGH_NS - SETTLE_NS);
  endtask

  // twelve words and trim codes, first in the top bits
  localparam logic [83:0] WORDS = {7'd42, 7'd85, 7'd127, 7'd31, 7'd32, 7'd63,
                                   7'd64, 7'd95, 7'd96, 7'd0, 7'd11, 7'd117};
  localparam logic [71:0] TRIMS = {6'd0, 6'd63, 6'd1, 6'd62, 6'd32, 6'd31,
                                   6'd33, 6'd16, 6'd47, 6'd8, 6'd55, 6'd32};

  // SEQUENCE
  initial begin
    armed = 0;
    observations = 0;
    unknowns = 0;
    strobe = 1'bx;
    rst_n = 1'bx;
    word = 7'bx;
    trim = 6'bx;

    // Power-up: rst_n falls while strobe and the data are still unknown.
    #1 rst_n = 0;
    #(SETTLE_NS) armed = 1;
    observe("rst_n low, strobe and data unknown");
    #(SETTLE_NS) strobe = 0;
    #(SETTLE_NS) observe("rst_n low, strobe low");

    // A strobe with unknown data during reset.
    #(EDGE_NS) strobe = 1;
    #(SETTLE_NS) observe("strobe in reset");
    #(STROBE_HIGH_NS) strobe = 0;
    #(SETTLE_NS) observe("strobe in reset, falling edge");

    #(EDGE_NS) rst_n = 1;
    #(SETTLE_NS) observe("rst_n released, data unknown");
    #(PERIOD_NS) observe("no strobe yet");

    for (int i = 11; i >= 0; i--) load(WORDS[7 * i +: 7], TRIMS[6 * i +: 6], "sequence");

    // Reset in the middle of the sequence, with a strobe of unknown data in it.
    #(PERIOD_NS / 2) rst_n = 0;
    #(SETTLE_NS) observe("rst_n low between strobes");
    load(7'bx, 6'bx, "strobe in reset");
    rst_n = 1;
    #(SETTLE_NS) observe("rst_n released between strobes");
    for (int i = 7; i >= 4; i--) load(WORDS[7 * i +: 7], TRIMS[6 * i +: 6], "after reset");

    // Reset while strobe is high, released before it falls.
    word = 7'd91;
    trim = 6'd22;
    #(EDGE_NS) strobe = 1;
    #(HOLD_NS) word = 7'bx;
    trim = 6'bx;
    rst_n = 0;
    #(SETTLE_NS) observe("rst_n low, strobe high");
    #(HOLD_NS) rst_n = 1;
    #(SETTLE_NS) observe("rst_n released, strobe high");
    #(STROBE_HIGH_NS) strobe = 0;
    #(SETTLE_NS) observe("strobe falls after reset");
    load(7'd53, 6'd41, "after reset with strobe high");

    #(PERIOD_NS) observe("end");
    $display("reset_tb done: %0d observations, %0d unknown", observations, unknowns);
    $finish;
  end

endmodule
