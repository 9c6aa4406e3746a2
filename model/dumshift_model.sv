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
  localparam real CARRIER_HZ = 2.4e9;
  localparam int MAX_POINTS = 201;
  localparam int QUADRANT_STATES = 4;
  localparam int FINE_CODES = 32;
  localparam int TRIM_CODES = 64;
  localparam int SHARED = TRIM_CODES;  // the section of blocks that no code changes
  localparam int SLOTS = 1 + QUADRANT_STATES + FINE_CODES;
  localparam int RETURNS_SLOT = 0;
  localparam int PARTS = 8;  // S11 S21 S12 S22, real and imaginary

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
  // Sections: 'shared' holds the blocks that no trim code changes, 'trim N'
  // those simulated at code N. A block is a slot: 0 the two line returns
  // (port 1 at RFIN, port 2 at RFOUT), then one per quadrant drive pattern q
  // and one per fine drive pattern b. Each row's points go into one queue.
  real        block_part     [$];
  int         row_points     [$];
  int         row_of         [0:SHARED][0:SLOTS-1];
  bit         section_read   [0:SHARED];
  logic [4:0] quadrant_q     [0:QUADRANT_STATES-1];
  logic [4:0] fine_b         [0:FINE_CODES-1];
  real        searched_hz    [$];
  int         searched_code  [$];
  int         quadrant_rows = 0;
  int         fine_rows = 0;
  int         section = -1;
  int         carrier_code = -1;
  int         grid_points = 0;
  real        grid_first_hz = 0.0;
  real        grid_step_hz = 0.0;
  bit         loaded = 0;

  function automatic int quadrant_slot(input logic [4:0] pattern);
    for (int k = 0; k < quadrant_rows; k++) if (quadrant_q[k] === pattern) return 1 + k;
    return -1;
  endfunction

  function automatic int fine_slot(input logic [4:0] pattern);
    for (int k = 0; k < fine_rows; k++) if (fine_b[k] === pattern) return 1 + QUADRANT_STATES + k;
    return -1;
  endfunction

  function automatic string section_name(input int code);
    if (code == SHARED) return "shared";
    return $sformatf("trim %0d", code);
  endfunction

  function automatic string slot_name(input int slot);
    if (slot == RETURNS_SLOT) return "returns";
    if (slot <= QUADRANT_STATES) return $sformatf("quadrant %b", quadrant_q[slot - 1]);
    return $sformatf("fine %b", fine_b[slot - 1 - QUADRANT_STATES]);
  endfunction

  function automatic string held_codes();
    string list = "";
    for (int code = 0; code < TRIM_CODES; code++)
      if (section_read[code]) begin
        if (list.len() > 0) list = $sformatf("%s %0d", list, code);
        else list = $sformatf("%0d", code);
      end
    return list;
  endfunction

  // A decimal number of digits alone: %d would take x or z.
  function automatic int read_count(input int fd, input string what);
    string digits;
    int value = 0;
    if ($fscanf(fd, "%s", digits) != 1 || digits.len() == 0 || digits.len() > 6)
      $fatal(1, "%s: unreadable %s", PARAMS, what);
    for (int n = 0; n < digits.len(); n++) begin
      if (digits[n] < "0" || digits[n] > "9") $fatal(1, "%s: unreadable %s '%s'", PARAMS, what, digits);
      value = 10 * value + (digits[n] - "0");
    end
    return value;
  endfunction

  function automatic int read_code(input int fd, input string what);
    int code = read_count(fd, what);
    if (code >= TRIM_CODES) $fatal(1, "%s: %s %0d outside 0 to %0d", PARAMS, what, code, TRIM_CODES - 1);
    return code;
  endfunction

  // The row of a slot in the present section, made on its first point
  function automatic int section_row(input int slot);
    if (section < 0) $fatal(1, "%s: a block row before the first section line", PARAMS);
    if (row_of[section][slot] < 0) begin
      row_of[section][slot] = row_points.size();
      row_points.push_back(0);
      for (int n = 0; n < grid_points * PARTS; n++) block_part.push_back(0.0);
    end
    return row_of[section][slot];
  endfunction

  function automatic void read_point(input int fd, input int slot);
    real freq_hz;
    real part [0:PARTS-1];
    int row;
    int k;
    if ($fscanf(fd, "%e %e %e %e %e %e %e %e %e", freq_hz, part[0], part[1], part[2], part[3],
                part[4], part[5], part[6], part[7]) != 9)
      $fatal(1, "%s: a row without a frequency and eight parts", PARAMS);
    if (grid_points == 0) $fatal(1, "%s: a two-port row before the grid line", PARAMS);
    row = section_row(slot);
    k = row_points[row];
    if (k >= grid_points)
      $fatal(1, "%s: more points than the grid's %0d in a row of section %s", PARAMS, grid_points,
             section_name(section));
    if ((freq_hz - (grid_first_hz + k * grid_step_hz)) ** 2 > GRID_TOLERANCE_HZ ** 2)
      $fatal(1, "%s: %.6e Hz where the grid has point %0d at %.6e Hz", PARAMS, freq_hz, k,
             grid_first_hz + k * grid_step_hz);
    for (int n = 0; n < PARTS; n++) block_part[(row * grid_points + k) * PARTS + n] = part[n];
    row_points[row] = k + 1;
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

  function automatic void open_section(input int code);
    if (section_read[code]) $fatal(1, "%s: a second section %s", PARAMS, section_name(code));
    section_read[code] = 1;
    section = code;
  endfunction

  // Every code holds every slot once, in its own section or in the shared one.
  function automatic void check_sections();
    int own;
    int common;
    for (int code = 0; code < TRIM_CODES; code++) begin
      if (!section_read[code]) continue;
      for (int slot = 0; slot < SLOTS; slot++) begin
        own = row_of[code][slot];
        common = row_of[SHARED][slot];
        if (own >= 0 && common >= 0)
          $fatal(1, "%s: trim %0d holds %s, which the shared section holds too", PARAMS, code,
                 slot_name(slot));
        if (own < 0 && common < 0)
          $fatal(1, "%s: trim %0d has no %s block, in its section or the shared one", PARAMS, code,
                 slot_name(slot));
      end
    end
    for (int row = 0; row < row_points.size(); row++)
      if (row_points[row] != grid_points)
        $fatal(1, "%s: a row holds %0d of the grid's %0d points", PARAMS, row_points[row], grid_points);
  endfunction

  function automatic void load_params();
    int fd;
    string key;
    logic [8*1024-1:0] rest;  // a vector, not a string, for $fgets in Icarus 12
    logic [4:0] pattern_q;
    logic [4:0] pattern_b;
    real freq_hz;
    int slot;
    int code;
    bit carrier_searched = 0;
    fd = $fopen(PARAMS, "r");
    if (fd == 0) $fatal(1, "cannot open the parameter file %s", PARAMS);
    for (int s = 0; s <= SHARED; s++) begin
      section_read[s] = 0;
      for (int k = 0; k < SLOTS; k++) row_of[s][k] = -1;
    end
    while ($fscanf(fd, "%s", key) == 1) begin
      if (key == "#") begin
        void'($fgets(rest, fd));
      end else if (key == "grid") begin
        if (grid_points != 0) $fatal(1, "%s: a second grid line", PARAMS);
        grid_points = read_count(fd, "grid line");
        if ($fscanf(fd, "%e %e", grid_first_hz, grid_step_hz) != 2)
          $fatal(1, "%s: unreadable grid line", PARAMS);
        if (grid_points < 2 || grid_points > MAX_POINTS || grid_step_hz <= 0.0)
          $fatal(1, "%s: grid of %0d points, 2 to %0d expected", PARAMS, grid_points, MAX_POINTS);
      end else if (key == "carrier") begin
        if (carrier_code >= 0) $fatal(1, "%s: a second carrier line", PARAMS);
        carrier_code = read_code(fd, "carrier code");
      end else if (key == "searched") begin
        if ($fscanf(fd, "%e", freq_hz) != 1) $fatal(1, "%s: unreadable searched line", PARAMS);
        for (int n = 0; n < searched_hz.size(); n++)
          if ((searched_hz[n] - freq_hz) ** 2 <= GRID_TOLERANCE_HZ ** 2)
            $fatal(1, "%s: a second code searched at %.6e Hz", PARAMS, freq_hz);
        searched_hz.push_back(freq_hz);
        searched_code.push_back(read_code(fd, "searched code"));
      end else if (key == "shared") begin
        open_section(SHARED);
      end else if (key == "trim") begin
        open_section(read_code(fd, "section's trim code"));
      end else if (key == "returns") begin
        read_point(fd, RETURNS_SLOT);
      end else if (key == "quadrant") begin
        pattern_q = read_pattern(fd, "quadrant", 5);
        slot = quadrant_slot(pattern_q);
        if (slot < 0) begin
          if (quadrant_rows == QUADRANT_STATES) $fatal(1, "%s: more than %0d quadrant states", PARAMS, QUADRANT_STATES);
          quadrant_q[quadrant_rows] = pattern_q;
          quadrant_rows++;
          slot = quadrant_rows;
        end
        read_point(fd, slot);
      end else if (key == "fine") begin
        pattern_b = read_pattern(fd, "fine", 5);
        slot = fine_slot(pattern_b);
        if (slot < 0) begin
          if (fine_rows == FINE_CODES) $fatal(1, "%s: more than %0d fine codes", PARAMS, FINE_CODES);
          fine_b[fine_rows] = pattern_b;
          fine_rows++;
          slot = QUADRANT_STATES + fine_rows;
        end
        read_point(fd, slot);
      end else begin
        $fatal(1, "%s: unknown line '%s'", PARAMS, key);
      end
    end
    $fclose(fd);

    if (held_codes() == "") $fatal(1, "%s: no trim code section", PARAMS);
    if (quadrant_rows != QUADRANT_STATES || fine_rows != FINE_CODES)
      $fatal(1, "%s: %0d quadrant states and %0d fine codes, %0d and %0d expected", PARAMS,
             quadrant_rows, fine_rows, QUADRANT_STATES, FINE_CODES);
    check_sections();
    if (carrier_code < 0) $fatal(1, "%s: no carrier line", PARAMS);
    if (!section_read[carrier_code]) $fatal(1, "%s: no section at the carrier's code %0d", PARAMS, carrier_code);
    for (int n = 0; n < searched_hz.size(); n++) begin
      code = searched_code[n];
      if (!section_read[code])
        $fatal(1, "%s: no section at code %0d, searched at %.6e Hz", PARAMS, code, searched_hz[n]);
      if ((searched_hz[n] - CARRIER_HZ) ** 2 <= GRID_TOLERANCE_HZ ** 2) begin
        if (code != carrier_code)
          $fatal(1, "%s: code %0d searched at the carrier, the carrier line says %0d", PARAMS, code, carrier_code);
        carrier_searched = 1;
      end
    end
    if (!carrier_searched) $fatal(1, "%s: no code searched at %.6e Hz", PARAMS, CARRIER_HZ);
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
    int low;
    int high;
    twoport_t s;
    if (k > grid_points - 2) k = grid_points - 2;
    low = (row * grid_points + k) * PARTS;
    high = low + PARTS;
    for (int n = 0; n < 4; n++)
      s[n] = lerp(cplx(block_part[low + 2*n], block_part[low + 2*n + 1]),
                  cplx(block_part[high + 2*n], block_part[high + 2*n + 1]), position - k);
    return s;
  endfunction

  // The row of a slot at a code: its section's, else the shared one
  function automatic int row_at(input int code, input int slot);
    return (row_of[code][slot] >= 0) ? row_of[code][slot] : row_of[SHARED][slot];
  endfunction

  // GAIN OF THE PRESENT STATE
  // The blocks are picked by the registered drive patterns and trim code, so
  // the model sees what the level shifters see: returns, quadrant selector,
  // fine shifter, returns.
  function automatic complex_t gain(input real freq_hz);
    twoport_t returns, chain;
    int code, quadrant, fine;
    if (!loaded) load_params();
    if (freq_hz < BAND_LOW_HZ || freq_hz > BAND_HIGH_HZ)
      $fatal(1, "dumshift_model: %.6e Hz is outside %.3g to %.3g Hz", freq_hz, BAND_LOW_HZ, BAND_HIGH_HZ);
    if ($isunknown(t)) $fatal(1, "dumshift_model: trim code %b registered", t);
    code = t;
    if (!section_read[code])
      $fatal(1, "dumshift_model: trim code %0d registered, and %s holds no blocks at it (codes %s)", code,
             PARAMS, held_codes());
    quadrant = quadrant_slot(q);
    fine = fine_slot(b);
    if (quadrant < 0) $fatal(1, "dumshift_model: no quadrant state simulated for q = %b", q);
    if (fine < 0) $fatal(1, "dumshift_model: no fine code simulated for b = %b", b);

    returns = s_at(row_at(code, RETURNS_SLOT), freq_hz);
    chain = shunt(admittance(returns[S11]));
    chain = cascade(chain, s_to_abcd(s_at(row_at(code, quadrant), freq_hz)));
    chain = cascade(chain, s_to_abcd(s_at(row_at(code, fine), freq_hz)));
    chain = cascade(chain, shunt(admittance(returns[S22])));
    return s21_of(chain);
  endfunction

  function real s21_re(input real freq_hz);
    return re(gain(freq_hz));
  endfunction

  function real s21_im(input real freq_hz);
    return im(gain(freq_hz));
  endfunction

  // The carrier's code: the one searched at 2.4 GHz
  function int params_trim();
    if (!loaded) load_params();
    return carrier_code;
  endfunction

  function bit params_hold(input int code);
    if (!loaded) load_params();
    return code >= 0 && code < TRIM_CODES && section_read[code];
  endfunction

endmodule
