// Loads every word through the strobe and prints the model's gain in each state.

`timescale 1ns / 1ps

// Icarus does not pass a string parameter on to an instance, so the file is a macro.
`ifndef MODEL_PARAMS
`define MODEL_PARAMS "model/params_tt.txt"
`endif

module model_drive;

  localparam real CARRIER_HZ = 2.4e9;
  localparam real SWEEP_LOW_HZ = 2.2e9;
  localparam real SWEEP_STEP_HZ = 5.0e6;
  localparam int SWEEP_POINTS = 101;
  localparam real PI = 3.14159265358979;
  localparam int STATES = 128;

  logic       strobe = 0;
  logic       rst_n = 0;
  logic [6:0] word = 0;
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

  task automatic print_gain(input int state, input real freq_hz);
    real re_part = model.s21_re(freq_hz);
    real im_part = model.s21_im(freq_hz);
    $display("model word %0d freq_hz %.9e s21 %.12e %.12e phase_deg %.6f", state, freq_hz, re_part,
             im_part, $atan2(im_part, re_part) * 180.0 / PI);
  endtask

  // One strobe a word, the inputs changing 5 ns either side of the edge
  initial begin
    bit sweep;
    sweep = $test$plusargs("sweep");
    #10 rst_n = 1;
    for (int state = 0; state < STATES; state++) begin
      #5 word = state;
      trim = model.params_trim();
      #5 strobe = 1;
      #5 strobe = 0;
      if (sweep)
        for (int k = 0; k < SWEEP_POINTS; k++) print_gain(state, SWEEP_LOW_HZ + k * SWEEP_STEP_HZ);
      else
        print_gain(state, CARRIER_HZ);
    end
    $display("model done %0d words", STATES);
    $finish;
  end

endmodule
