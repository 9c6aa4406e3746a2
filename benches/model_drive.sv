// Loads every word through the strobe and prints the model's gain in each state at each point.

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
    $display("model word %0d trim %0d freq_hz %.9e s21 %.12e %.12e phase_deg %.6f", state, t, freq_hz,
             re_part, im_part, $atan2(im_part, re_part) * 180.0 / PI);
  endtask

  // POINTS
  // +plan=FILE: lines 'frequency (Hz) trim code'; +sweep: the band at the
  // carrier's code; else 2.4 GHz at the carrier's code.
  real plan_hz   [$];
  int  plan_code [$];

  task automatic read_plan(input string path);
    int fd;
    int code;
    real freq_hz;
    string digits;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model_drive: cannot open the plan %s", path);
    while ($fscanf(fd, "%e", freq_hz) == 1) begin
      if ($fscanf(fd, "%s", digits) != 1 || digits.len() == 0)
        $fatal(1, "model_drive: %s: a frequency without a trim code", path);
      code = 0;
      for (int n = 0; n < digits.len(); n++) begin
        if (digits[n] < "0" || digits[n] > "9") $fatal(1, "model_drive: %s: trim code '%s'", path, digits);
        code = 10 * code + (digits[n] - "0");
      end
      if (code > 63) $fatal(1, "model_drive: %s: trim code %0d", path, code);
      plan_hz.push_back(freq_hz);
      plan_code.push_back(code);
    end
    if (!$feof(fd)) $fatal(1, "model_drive: %s: a line that is not 'frequency code'", path);
    $fclose(fd);
    if (plan_hz.size() == 0) $fatal(1, "model_drive: %s: an empty plan", path);
  endtask

  // One strobe a word and point, the inputs changing 5 ns either side of the edge
  initial begin
    string plan;
    if ($value$plusargs("plan=%s", plan))
      read_plan(plan);
    else if ($test$plusargs("sweep"))
      for (int k = 0; k < SWEEP_POINTS; k++) begin
        plan_hz.push_back(SWEEP_LOW_HZ + k * SWEEP_STEP_HZ);
        plan_code.push_back(model.params_trim());
      end
    else begin
      plan_hz.push_back(CARRIER_HZ);
      plan_code.push_back(model.params_trim());
    end
    #10 rst_n = 1;
    for (int state = 0; state < STATES; state++)
      for (int n = 0; n < plan_hz.size(); n++) begin
        #5 word = state;
        trim = plan_code[n];
        #5 strobe = 1;
        #5 strobe = 0;
        print_gain(state, plan_hz[n]);
      end
    $display("model done %0d words", STATES);
    $finish;
  end

endmodule
