// Self-checking testbench of the control logic through the real-number model.

`timescale 1ns/10ps

// Icarus cannot pass a string parameter on to a string parameter, so the
// parameter file is a macro (logic.py may name another).
`ifndef MODEL_PARAMS
`define MODEL_PARAMS "model/params_tt.txt"
`endif

module logic_tb;

  // PORT TIMING
  localparam real SETUP_NS       = 2.0;   // least setup before strobe's rising edge
  localparam real HOLD_NS        = 2.0;   // least hold after it
  localparam real OUTSIDE_NS     = 1.9;   // just outside the window
  localparam real STROBE_HIGH_NS = 10.0;  // as the whole-circuit benches drive it
  localparam real PERIOD_NS      = 40.0;
  localparam real EDGE_NS        = 20.0;  // rising edge within each period
  localparam real SETTLE_NS      = 0.1;   // checks after each input change

  // PHASE LIMITS
  // 7 bits: every word; 6 bits: the even words (word[0] low)
  localparam real FREQ_HZ        = 2.4e9;
  localparam real LSB7_DEG       = 2.8125;
  localparam real STEP7_MAX_DEG  = 5.625;   // step7 rows
  localparam real RMS7_MAX_DEG   = 2.5;     // rms7 row
  localparam real LSB6_DEG       = 5.625;
  localparam real STEP6_MAX_DEG  = 11.25;   // step rows
  localparam real RMS6_MAX_DEG   = 5.0;     // RMS error row
  localparam real STEP_MIN_DEG   = 0.0;
  localparam real ERROR_MAX_DEG  = 11.25;   // function rows, offset removed
  localparam int  STATES         = 128;

  localparam logic [5:0] TRIM_RESET = 6'd32;

  logic       strobe;
  logic       rst_n;
  logic [6:0] word;
  logic [5:0] trim;
  wire  [4:0] q;
  wire  [4:0] b;
  wire  [5:0] t;

  dumshift_model #(.PARAMS(`MODEL_PARAMS)) dut (
      .strobe(strobe), .rst_n(rst_n), .word(word), .trim(trim), .q(q), .b(b), .t(t));

  int checks;
  int failures;
  logic [4:0] expect_q;
  logic [4:0] expect_b;
  logic [5:0] expect_t;

  // STATE TABLE
  function automatic logic [4:0] quadrant_drive(input logic [1:0] quadrant);
    case (quadrant)
      2'b00:   return 5'b11000;  // bypass: SA, SB
      2'b01:   return 5'b00100;  // left-handed: SG, SXB
      2'b10:   return 5'b00011;  // two right-handed: SXG, SYG, SZG, SWG
      default: return 5'b01010;  // one right-handed: SB, SXG, SZG
    endcase
  endfunction

  function automatic bit table_drive(input logic [4:0] drive);
    for (int k = 0; k < 4; k++) if (drive === quadrant_drive(k)) return 1;
    return 0;
  endfunction

  task automatic expect_state(input logic [6:0] code, input logic [5:0] trim_code);
    expect_q = quadrant_drive(code[6:5]);
    expect_b = ~code[4:0];
    expect_t = trim_code;
  endtask

  // CHECKS
  task automatic fail(input string what);
    failures++;
    $display("FAIL %0.1f ns: %s", $realtime, what);
  endtask

  task automatic check_outputs(input string when);
    checks += 3;
    if (q !== expect_q) fail($sformatf("%s: q %b, expected %b", when, q, expect_q));
    if (b !== expect_b) fail($sformatf("%s: b %b, expected %b", when, b, expect_b));
    if (t !== expect_t) fail($sformatf("%s: t %b, expected %b", when, t, expect_t));
  endtask

  // LOAD THROUGH STROBE
  // The word and trim are driven setup_ns ahead of the rising edge and
  // replaced by their complements hold_ns after it, so every bit moves at
  // both ends of the window. The state is checked just before the edge,
  // just after it, after the hold, after the falling edge and at the end of
  // the period. A strobe while rst_n is low must load nothing.
  task automatic load(input logic [6:0] code, input logic [5:0] trim_code,
                      input real setup_ns, input real hold_ns, input string name);
    string label;
    label = $sformatf("%s, word %0d trim %0d", name, code, trim_code);
    word = ~code;
    trim = ~trim_code;
    #(EDGE_NS - setup_ns);
    word = code;
    trim = trim_code;
    #(setup_ns - SETTLE_NS);
    check_outputs({label, ", before the edge"});
    #(SETTLE_NS);
    strobe = 1;
    if (rst_n === 1'b1) expect_state(code, trim_code);
    #(SETTLE_NS);
    check_outputs({label, ", after the edge"});
    #(hold_ns - SETTLE_NS);
    word = ~code;
    trim = ~trim_code;
    #(SETTLE_NS);
    check_outputs({label, ", after the hold"});
    #(STROBE_HIGH_NS - hold_ns - SETTLE_NS);
    strobe = 0;
    #(SETTLE_NS);
    check_outputs({label, ", after the falling edge"});
    #(PERIOD_NS - EDGE_NS - STROBE_HIGH_NS - 2 * SETTLE_NS);
    check_outputs({label, ", end of period"});
    #(SETTLE_NS);
  endtask

  task automatic reset_low(input string name);
    rst_n = 0;
    expect_state(7'd0, TRIM_RESET);
    #(SETTLE_NS);
    check_outputs({name, ", rst_n low"});
  endtask

  task automatic reset_high(input string name);
    rst_n = 1;
    #(SETTLE_NS);
    check_outputs({name, ", rst_n released"});
  endtask

  // MODEL PHASE
  real s21_re[STATES];
  real s21_im[STATES];

  function automatic real wrap_deg(input real angle);
    real wrapped;
    wrapped = angle - 360.0 * $floor(angle / 360.0);  // [0, 360)
    return (wrapped > 180.0) ? wrapped - 360.0 : wrapped;
  endfunction

  // Phase in code order over every stride-th word, each step taken in
  // (-180, 180], against ideal steps of lsb_deg with the mean offset removed.
  task automatic check_phase(input string name, input int stride, input real lsb_deg,
                             input real step_max_deg, input real rms_max_deg);
    real phase[STATES];
    real offset;
    real error;
    real magnitude;
    real square_sum;
    real step;
    real step_low;
    real step_high;
    real error_largest;
    real rms;
    int n;
    int w;

    n = STATES / stride;
    for (int k = 0; k < n; k++) begin
      w = stride * k;
      if (k == 0)
        phase[0] = $atan2(s21_im[0], s21_re[0]) * 180.0 / 3.14159265358979;
      else
        phase[k] = phase[k - 1]
                 + wrap_deg($atan2(s21_im[w], s21_re[w]) * 180.0 / 3.14159265358979 - phase[k - 1]);
    end

    step_low = 360.0;
    step_high = -360.0;
    for (int k = 0; k < n - 1; k++) begin
      step = phase[k + 1] - phase[k];
      if (step < step_low) step_low = step;
      if (step > step_high) step_high = step;
      checks++;
      if (step < STEP_MIN_DEG || step > step_max_deg)
        fail($sformatf("model %s, step word %0d to %0d: %.3f deg, outside %.4g to %.4g deg",
                       name, stride * k, stride * (k + 1), step, STEP_MIN_DEG, step_max_deg));
    end

    offset = 0.0;
    for (int k = 0; k < n; k++) offset += phase[k] - lsb_deg * k;
    offset /= n;
    square_sum = 0.0;
    error_largest = 0.0;
    for (int k = 0; k < n; k++) begin
      error = phase[k] - lsb_deg * k - offset;
      square_sum += error ** 2;
      magnitude = (error < 0.0) ? -error : error;
      if (magnitude > error_largest) error_largest = magnitude;
      checks++;
      if (magnitude > ERROR_MAX_DEG)
        fail($sformatf("model %s, word %0d: phase error %.3f deg, beyond %.4g deg",
                       name, stride * k, error, ERROR_MAX_DEG));
    end
    rms = $sqrt(square_sum / n);
    checks++;
    if (!(rms <= rms_max_deg))
      fail($sformatf("model %s: RMS phase error %.3f deg, above %.4g deg", name, rms, rms_max_deg));
    $display("NOTE model %s at %.2f GHz, trim %0d, %0d states: steps %.3f to %.3f deg, RMS error %.3f deg, largest %.3f deg",
             name, FREQ_HZ / 1e9, dut.params_trim(), n, step_low, step_high, rms, error_largest);
  endtask

  // Both figures only when every word has a phase.
  task automatic check_model();
    bit defined;
    defined = 1;
    for (int k = 0; k < STATES; k++) begin
      checks++;
      if (!($sqrt(s21_re[k] ** 2 + s21_im[k] ** 2) > 0.0)) begin
        fail($sformatf("model, word %0d: S21 %g%+gj has no phase", k, s21_re[k], s21_im[k]));
        defined = 0;
      end
    end
    if (defined) begin
      check_phase("7-bit", 1, LSB7_DEG, STEP7_MAX_DEG, RMS7_MAX_DEG);
      check_phase("6-bit", 2, LSB6_DEG, STEP6_MAX_DEG, RMS6_MAX_DEG);
    end
  endtask

  // SEQUENCE
  // trim ends and mid code, walking one, walking zero
  localparam logic [89:0] TRIM_CODES = {
      6'd0, 6'd63, 6'd32,
      6'd1, 6'd2, 6'd4, 6'd8, 6'd16, 6'd32,
      6'd62, 6'd61, 6'd59, 6'd55, 6'd47, 6'd31};

  logic [5:0] model_trim;

  initial begin
    checks = 0;
    failures = 0;
    strobe = 1'bx;
    word = 7'bx;
    trim = 6'bx;

    // Power-up: rst_n falls with the inputs still undriven.
    #1 reset_low("power-up");
    strobe = 0;
    word = 7'd0;
    trim = 6'd0;
    #(PERIOD_NS);
    check_outputs("power-up, in reset");
    reset_high("power-up");
    #(PERIOD_NS);
    check_outputs("power-up, no strobe yet");

    // Every word at the model's trim code, least setup and hold, with the
    // model's S21 taken while the inputs already carry the complement. The
    // model stops on a trim code or drive pattern that it holds no block
    // for, so such a state is counted here and its S21 is not asked for.
    model_trim = dut.params_trim();
    for (int k = 0; k < STATES; k++) begin
      load(7'(k), model_trim, SETUP_NS, HOLD_NS, "model sweep");
      if (t === model_trim && !$isunknown(b) && table_drive(q)) begin
        s21_re[k] = dut.s21_re(FREQ_HZ);
        s21_im[k] = dut.s21_im(FREQ_HZ);
      end else begin
        fail($sformatf("model sweep, word %0d: no S21 for q %b, b %b, t %b (the model's trim %0d)",
                       k, q, b, t, model_trim));
        s21_re[k] = 0.0;
        s21_im[k] = 0.0;
      end
    end
    check_model();

    // Every trim code against the words in falling order, odd and even.
    for (int k = 0; k < 64; k++)
      load(7'(127 - 2 * k), 6'(k), SETUP_NS, HOLD_NS, "trim sweep");
    for (int k = 0; k < 64; k++)
      load(7'(126 - 2 * k), 6'(63 - k), SETUP_NS, HOLD_NS, "trim sweep");

    // Trim ends, mid code, walking one and walking zero.
    for (int i = 14; i >= 0; i--)
      load(7'(9 * i + 1), TRIM_CODES[6 * i +: 6], SETUP_NS, HOLD_NS, "trim codes");

    // The RTL and the kit's cell models carry no timing (every specify
    // delay and timing check limit is 0), so a word just outside the window
    // is latched as the value present at the edge. These cases show that
    // nothing samples the inputs away from the rising edge; setup and hold
    // margins belong to the flow's slack rows.
    load(7'd45, 6'd45, OUTSIDE_NS, HOLD_NS, "setup just outside");
    load(7'd82, 6'd18, SETUP_NS, OUTSIDE_NS, "hold just outside");
    load(7'd15, 6'd56, OUTSIDE_NS, OUTSIDE_NS, "setup and hold just outside");

    // Reset between strobes, a strobe during reset, then a load.
    load(7'd91, 6'd17, SETUP_NS, HOLD_NS, "before reset");
    #(PERIOD_NS / 2) reset_low("between strobes");
    load(7'd109, 6'd9, SETUP_NS, HOLD_NS, "strobe in reset");
    reset_high("between strobes");
    load(7'd55, 6'd40, SETUP_NS, HOLD_NS, "after reset");

    // Reset while strobe is high, released before it falls: no rising edge,
    // so no load.
    word = 7'd117;
    trim = 6'd3;
    #(EDGE_NS) strobe = 1;
    expect_state(7'd117, 6'd3);
    #(SETTLE_NS) check_outputs("strobe high, before reset");
    #(HOLD_NS) word = 7'd24;
    trim = 6'd60;
    reset_low("strobe high");
    #(HOLD_NS) reset_high("strobe high");
    #(STROBE_HIGH_NS) strobe = 0;
    #(SETTLE_NS) check_outputs("strobe high, after the falling edge");
    #(PERIOD_NS) load(7'd67, 6'd50, SETUP_NS, HOLD_NS, "after reset with strobe high");

    $display("logic_tb done: %0d checks, %0d failed", checks, failures);
    $finish;
  end

endmodule
