// Real-number model of dumshift: each state's gain from its blocks' two-ports, cascaded.

module dumshift_model #(
    parameter string PARAMS = "model/params_tt.txt"
) (
    input  logic       strobe,
    input  logic       rst_n,
    input  logic [6:0] word,
    input  logic [5:0] trim,
    output logic [4:0] q,
    output logic [4:0] b,
    output logic [5:0] t
);

  dumshift_ctrl ctrl (
      .strobe(strobe),
      .rst_n(rst_n),
      .word(word),
      .trim(trim),
      .q(q),
      .b(b),
      .t(t)
  );

  localparam real Z0 = 50.0;
  localparam real BAND_LOW_HZ = 2.2e9;
  localparam real BAND_HIGH_HZ = 2.7e9;
  localparam real GRID_TOLERANCE_HZ = 1.0;
  localparam int MAX_POINTS = 201;
  localparam int QUADRANT_STATES = 4;
  localparam int FINE_CODES = 32;
  localparam int RETURNS_ROW = 0;
  localparam int ROWS = 1 + QUADRANT_STATES + FINE_CODES;

  // COMPLEX NUMBERS
  // Icarus has no unpacked structs, so a complex number is the bit patterns
  // of its two reals.
  typedef logic [127:0] complex_t;

  function automatic complex_t cplx(input real re_part, input real im_part);
    return {$realtobits(re_part), $realtobits(im_part)};
  endfunction

  function automatic real re(input complex_t z);
    return $bitstoreal(z[127:64]);
  endfunction

  function automatic real im(input complex_t z);
    return $bitstoreal(z[63:0]);
  endfunction

  function automatic complex_t add(input complex_t x, input complex_t y);
    return cplx(re(x) + re(y), im(x) + im(y));
  endfunction

  function automatic complex_t sub(input complex_t x, input complex_t y);
    return cplx(re(x) - re(y), im(x) - im(y));
  endfunction

  function automatic complex_t mul(input complex_t x, input complex_t y);
    return cplx(re(x) * re(y) - im(x) * im(y), re(x) * im(y) + im(x) * re(y));
  endfunction

  function automatic complex_t div(input complex_t x, input complex_t y);
    real norm = re(y) * re(y) + im(y) * im(y);
    return cplx((re(x) * re(y) + im(x) * im(y)) / norm, (im(x) * re(y) - re(x) * im(y)) / norm);
  endfunction

  function automatic complex_t scale(input complex_t z, input real k);
    return cplx(k * re(z), k * im(z));
  endfunction

  function automatic complex_t lerp(input complex_t x, input complex_t y, input real w);
    return add(x, scale(sub(y, x), w));
  endfunction

  // TWO-PORTS
  // S = {s11, s21, s12, s22} and ABCD = {a, b, c, d}, both at Z0 on each port
  typedef complex_t [0:3] twoport_t;

  localparam int S11 = 0, S21 = 1, S12 = 2, S22 = 3;
  localparam int A = 0, B = 1, C = 2, D = 3;

  function automatic twoport_t s_to_abcd(input twoport_t s);
    complex_t one = cplx(1.0, 0.0);
    complex_t reflected = mul(s[S12], s[S21]);
    complex_t twice_s21 = scale(s[S21], 2.0);
    twoport_t abcd;
    abcd[A] = div(add(mul(add(one, s[S11]), sub(one, s[S22])), reflected), twice_s21);
    abcd[B] = scale(div(sub(mul(add(one, s[S11]), add(one, s[S22])), reflected), twice_s21), Z0);
    abcd[C] = scale(div(sub(mul(sub(one, s[S11]), sub(one, s[S22])), reflected), twice_s21), 1.0 / Z0);
    abcd[D] = div(add(mul(sub(one, s[S11]), add(one, s[S22])), reflected), twice_s21);
    return abcd;
  endfunction

  function automatic complex_t admittance(input complex_t s11);
    complex_t one = cplx(1.0, 0.0);
    return scale(div(sub(one, s11), add(one, s11)), 1.0 / Z0);
  endfunction

  function automatic twoport_t shunt(input complex_t y);
    twoport_t abcd;
    abcd[A] = cplx(1.0, 0.0);
    abcd[B] = cplx(0.0, 0.0);
    abcd[C] = y;
    abcd[D] = cplx(1.0, 0.0);
    return abcd;
  endfunction

  function automatic twoport_t cascade(input twoport_t x, input twoport_t y);
    twoport_t abcd;
    abcd[A] = add(mul(x[A], y[A]), mul(x[B], y[C]));
    abcd[B] = add(mul(x[A], y[B]), mul(x[B], y[D]));
    abcd[C] = add(mul(x[C], y[A]), mul(x[D], y[C]));
    abcd[D] = add(mul(x[C], y[B]), mul(x[D], y[D]));
    return abcd;
  endfunction

  function automatic complex_t s21_of(input twoport_t abcd);
    complex_t sum = add(add(abcd[A], scale(abcd[B], 1.0 / Z0)), add(scale(abcd[C], Z0), abcd[D]));
    return div(cplx(2.0, 0.0), sum);
  endfunction

  // PARAMETERS
  // Row 0 holds the two line returns (port 1 at RFIN, port 2 at RFOUT), then
  // one row per quadrant drive pattern q and one per fine drive pattern b.
  twoport_t   block_s       [0:ROWS-1][0:MAX_POINTS-1];
  int         block_points  [0:ROWS-1];
  logic [4:0] quadrant_q    [0:QUADRANT_STATES-1];
  logic [4:0] fine_b        [0:FINE_CODES-1];
  int         quadrant_rows = 0;
  int         fine_rows = 0;
  int         trim_code = -1;
  int         grid_points = 0;
  real        grid_first_hz = 0.0;
  real        grid_step_hz = 0.0;
  bit         loaded = 0;

  function automatic int quadrant_row(input logic [4:0] pattern);
    for (int k = 0; k < quadrant_rows; k++) if (quadrant_q[k] === pattern) return 1 + k;
    return -1;
  endfunction

  function automatic int fine_row(input logic [4:0] pattern);
    for (int k = 0; k < fine_rows; k++) if (fine_b[k] === pattern) return 1 + QUADRANT_STATES + k;
    return -1;
  endfunction

  function automatic void read_point(input int fd, input int row);
    real freq_hz;
    real part [0:7];
    int k = block_points[row];
    if ($fscanf(fd, "%e %e %e %e %e %e %e %e %e", freq_hz, part[0], part[1], part[2], part[3],
                part[4], part[5], part[6], part[7]) != 9)
      $fatal(1, "%s: a row without a frequency and eight parts", PARAMS);
    if (grid_points == 0) $fatal(1, "%s: a two-port row before the grid line", PARAMS);
    if (k >= grid_points) $fatal(1, "%s: more points than the grid's %0d in a row", PARAMS, grid_points);
    if ((freq_hz - (grid_first_hz + k * grid_step_hz)) ** 2 > GRID_TOLERANCE_HZ ** 2)
      $fatal(1, "%s: %.6e Hz where the grid has point %0d at %.6e Hz", PARAMS, freq_hz, k,
             grid_first_hz + k * grid_step_hz);
    for (int n = 0; n < 4; n++) block_s[row][k][n] = cplx(part[2*n], part[2*n+1]);
    block_points[row] = k + 1;
  endfunction

  function automatic int read_pattern(input int fd, input string block, input int width);
    string digits;
    int value = 0;
    if ($fscanf(fd, "%s", digits) != 1 || digits.len() != width)
      $fatal(1, "%s: a %s drive pattern of %0d binary digits expected", PARAMS, block, width);
    for (int n = 0; n < width; n++) begin
      if (digits[n] != "0" && digits[n] != "1")
        $fatal(1, "%s: a %s drive pattern of %0d binary digits expected", PARAMS, block, width);
      value = 2 * value + (digits[n] == "1");
    end
    return value;
  endfunction

  function automatic void load_params();
    int fd;
    string key;
    logic [8*1024-1:0] rest;  // a vector, not a string, for $fgets in Icarus 12
    logic [4:0] pattern_q;
    logic [4:0] pattern_b;
    int row;
    fd = $fopen(PARAMS, "r");
    if (fd == 0) $fatal(1, "cannot open the parameter file %s", PARAMS);
    for (int k = 0; k < ROWS; k++) block_points[k] = 0;
    while ($fscanf(fd, "%s", key) == 1) begin
      if (key == "#") begin
        void'($fgets(rest, fd));
      end else if (key == "trim") begin
        if ($fscanf(fd, "%d", trim_code) != 1) $fatal(1, "%s: unreadable trim line", PARAMS);
      end else if (key == "grid") begin
        if ($fscanf(fd, "%d %e %e", grid_points, grid_first_hz, grid_step_hz) != 3)
          $fatal(1, "%s: unreadable grid line", PARAMS);
        if (grid_points < 2 || grid_points > MAX_POINTS || grid_step_hz <= 0.0)
          $fatal(1, "%s: grid of %0d points, 2 to %0d expected", PARAMS, grid_points, MAX_POINTS);
      end else if (key == "returns") begin
        read_point(fd, RETURNS_ROW);
      end else if (key == "quadrant") begin
        pattern_q = read_pattern(fd, "quadrant", 5);
        row = quadrant_row(pattern_q);
        if (row < 0) begin
          if (quadrant_rows == QUADRANT_STATES) $fatal(1, "%s: more than %0d quadrant states", PARAMS, QUADRANT_STATES);
          quadrant_q[quadrant_rows] = pattern_q;
          quadrant_rows++;
          row = quadrant_rows;
        end
        read_point(fd, row);
      end else if (key == "fine") begin
        pattern_b = read_pattern(fd, "fine", 5);
        row = fine_row(pattern_b);
        if (row < 0) begin
          if (fine_rows == FINE_CODES) $fatal(1, "%s: more than %0d fine codes", PARAMS, FINE_CODES);
          fine_b[fine_rows] = pattern_b;
          fine_rows++;
          row = QUADRANT_STATES + fine_rows;
        end
        read_point(fd, row);
      end else begin
        $fatal(1, "%s: unknown line '%s'", PARAMS, key);
      end
    end
    $fclose(fd);

    if (trim_code < 0 || trim_code > 63) $fatal(1, "%s: no trim code of 0 to 63", PARAMS);
    if (quadrant_rows != QUADRANT_STATES || fine_rows != FINE_CODES)
      $fatal(1, "%s: %0d quadrant states and %0d fine codes, %0d and %0d expected", PARAMS,
             quadrant_rows, fine_rows, QUADRANT_STATES, FINE_CODES);
    for (int k = 0; k < ROWS; k++)
      if (block_points[k] != grid_points)
        $fatal(1, "%s: row %0d holds %0d of the grid's %0d points", PARAMS, k, block_points[k], grid_points);
    if (grid_first_hz > BAND_LOW_HZ + GRID_TOLERANCE_HZ
        || grid_first_hz + (grid_points - 1) * grid_step_hz < BAND_HIGH_HZ - GRID_TOLERANCE_HZ)
      $fatal(1, "%s: the grid does not cover %.3g to %.3g Hz", PARAMS, BAND_LOW_HZ, BAND_HIGH_HZ);
    loaded = 1;
  endfunction

  initial if (!loaded) load_params();

  // One block's S at a frequency, linear between the grid's points
  function automatic twoport_t s_at(input int row, input real freq_hz);
    real position = (freq_hz - grid_first_hz) / grid_step_hz;
    int k = $floor(position);
    twoport_t s;
    if (k > grid_points - 2) k = grid_points - 2;
    for (int n = 0; n < 4; n++) s[n] = lerp(block_s[row][k][n], block_s[row][k+1][n], position - k);
    return s;
  endfunction

  // GAIN OF THE PRESENT STATE
  // The blocks are picked by the registered drive patterns, so the model
  // sees what the level shifters see: returns, quadrant selector, fine
  // shifter, returns.
  function automatic complex_t gain(input real freq_hz);
    twoport_t returns, chain;
    int quadrant, fine;
    if (!loaded) load_params();
    if (freq_hz < BAND_LOW_HZ || freq_hz > BAND_HIGH_HZ)
      $fatal(1, "dumshift_model: %.6e Hz is outside %.3g to %.3g Hz", freq_hz, BAND_LOW_HZ, BAND_HIGH_HZ);
    if (t !== trim_code[5:0])
      $fatal(1, "dumshift_model: trim code %0d registered, the parameters hold code %0d alone", t, trim_code);
    quadrant = quadrant_row(q);
    fine = fine_row(b);
    if (quadrant < 0) $fatal(1, "dumshift_model: no quadrant state simulated for q = %b", q);
    if (fine < 0) $fatal(1, "dumshift_model: no fine code simulated for b = %b", b);

    returns = s_at(RETURNS_ROW, freq_hz);
    chain = shunt(admittance(returns[S11]));
    chain = cascade(chain, s_to_abcd(s_at(quadrant, freq_hz)));
    chain = cascade(chain, s_to_abcd(s_at(fine, freq_hz)));
    chain = cascade(chain, shunt(admittance(returns[S22])));
    return s21_of(chain);
  endfunction

  function real s21_re(input real freq_hz);
    return re(gain(freq_hz));
  endfunction

  function real s21_im(input real freq_hz);
    return im(gain(freq_hz));
  endfunction

  function int params_trim();
    if (!loaded) load_params();
    return trim_code;
  endfunction

endmodule
