// dumshift_ctrl: state register and decode of the phase shifter's control
// word, on the 1.2 V logic supply (VDDL).
//
// strobe's rising edge latches word[5:0] and trim[2:0]; rst_n low
// (asynchronous) loads word 0 and the typical trim code. The decode sits
// ahead of the flip-flops and the decoded outputs are registered themselves,
// so that q, b and t each come straight from a flip-flop: they change once,
// at the strobe edge, and never glitch while the level shifters follow them.
//
// Quadrant decode of word[5:4] (the architecture, section Quadrant selector
// states), q = {byp1, byp2, lh, rh, rh2}:
//   00  bypass            0 deg     q = 11000   SA, SB
//   01  left-handed     +90 deg     q = 00100   SG, SXB
//   10  two right-handed -180 deg   q = 00011   SXG, SYG, SZG, SWG
//   11  one right-handed -90 deg    q = 01010   SB, SXG, SZG
// Fine word: b = ~word[3:0]; b[n] = 1 turns bit n on (adds capacitance),
// so fine code 15 is the least capacitance. Trim: t = trim.
// Reset (word 0, typical trim): q = 11000, b = 1111, t = 100.

module dumshift_ctrl (
    input  logic       strobe,  // rising edge latches word and trim
    input  logic       rst_n,   // asynchronous, active low
    input  logic [5:0] word,    // [5:4] quadrant, [3:0] fine code
    input  logic [2:0] trim,    // inductor trim code
    output logic [4:0] q,       // {byp1, byp2, lh, rh, rh2}
    output logic [3:0] b,       // fine bank bits, 1 = bit on
    output logic [2:0] t        // trim bits to the ltrim arrays
);

  localparam logic [2:0] TRIM_TYP = 3'd4;  // mid-range of the 3-bit trim

  localparam logic [4:0] Q_BYPASS = 5'b11000;  // word[5:4] = 00, 0 deg
  localparam logic [4:0] Q_LEFT   = 5'b00100;  // word[5:4] = 01, +90 deg
  localparam logic [4:0] Q_RIGHT2 = 5'b00011;  // word[5:4] = 10, -180 deg
  localparam logic [4:0] Q_RIGHT1 = 5'b01010;  // word[5:4] = 11, -90 deg

  logic [4:0] q_next;
  logic [3:0] b_next;

  // Decode ahead of the register.
  always_comb begin
    unique case (word[5:4])
      2'b00:   q_next = Q_BYPASS;
      2'b01:   q_next = Q_LEFT;
      2'b10:   q_next = Q_RIGHT2;
      default: q_next = Q_RIGHT1;
    endcase
    b_next = ~word[3:0];
  end

  // Register of the decoded outputs; the reset values are the decode of
  // word 0 with the typical trim.
  always_ff @(posedge strobe or negedge rst_n) begin
    if (!rst_n) begin
      q <= Q_BYPASS;
      b <= 4'b1111;
      t <= TRIM_TYP;
    end else begin
      q <= q_next;
      b <= b_next;
      t <= trim;
    end
  end

endmodule
