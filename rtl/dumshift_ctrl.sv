// State register and decode of the phase shifter's 7-bit control word, on VDDL.

module dumshift_ctrl (
    input  logic       strobe,  // rising edge latches word and trim
    input  logic       rst_n,   // asynchronous, active low
    input  logic [6:0] word,    // [6:5] quadrant, [4:0] fine code; 6-bit use holds word[0] low
    input  logic [5:0] trim,    // inductor trim code
    output logic [4:0] q,       // {byp1, byp2, lh, rh, rh2}
    output logic [4:0] b,       // fine bank bits, 1 = bit on
    output logic [5:0] t        // trim bits to the ltrim arrays
);

  localparam logic [5:0] TRIM_MID = 6'd32;

  // QUADRANT STATES
  localparam logic [4:0] Q_BYPASS = 5'b11000;  // 00, 0 deg: SA, SB
  localparam logic [4:0] Q_LEFT   = 5'b00100;  // 01, +90 deg: SG, SXB
  localparam logic [4:0] Q_RIGHT2 = 5'b00011;  // 10, -180 deg: SXG, SYG, SZG, SWG
  localparam logic [4:0] Q_RIGHT1 = 5'b01010;  // 11, -90 deg: SB, SXG, SZG

  logic [4:0] q_next;
  logic [4:0] b_next;

  // DECODE
  always_comb begin
    unique case (word[6:5])
      2'b00:   q_next = Q_BYPASS;
      2'b01:   q_next = Q_LEFT;
      2'b10:   q_next = Q_RIGHT2;
      default: q_next = Q_RIGHT1;
    endcase
    // fine code 31 is the least capacitance
    b_next = ~word[4:0];
  end

  // REGISTER
  // The decoded outputs are registered, so the level shifters see one clean
  // change per strobe and never a decode glitch.
  always_ff @(posedge strobe or negedge rst_n) begin
    if (!rst_n) begin
      q <= Q_BYPASS;
      b <= 5'b11111;
      t <= TRIM_MID;
    end else begin
      q <= q_next;
      b <= b_next;
      t <= trim;
    end
  end

endmodule
