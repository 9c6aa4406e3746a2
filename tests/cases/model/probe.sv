// Asks the model for one gain, at +freq_hz and with +trim_step added to its trim code.

`timescale 1ns / 1ps

module probe;

  logic       strobe = 0;
  logic       rst_n = 0;
  logic [6:0] word = 7'd5;
  logic [5:0] trim = 0;
  logic [4:0] q;
  logic [4:0] b;
  logic [5:0] t;

  dumshift_model #(.PARAMS(`MODEL_PARAMS)) model (
      .strobe(strobe),
      .rst_n(rst_n),
      .word(word),
      .trim(trim),
      .q(q),
      .b(b),
      .t(t)
  );

  initial begin
    real freq_hz;
    int trim_step;
    if (!$value$plusargs("freq_hz=%f", freq_hz)) freq_hz = 2.4e9;
    if (!$value$plusargs("trim_step=%d", trim_step)) trim_step = 0;
    #10 rst_n = 1;
    trim = model.params_trim() + trim_step;
    #5 strobe = 1;
    #5 $display("probe %.9e %.12e", freq_hz, model.s21_re(freq_hz));
    $finish;
  end

endmodule
