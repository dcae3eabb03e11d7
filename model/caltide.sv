`timescale 1ns / 1fs
`default_nettype none

module caltide #(
  parameter string PARAMS = "caltide.par"
) (
  input  real        VDDH,
  input  real        temperature,
  input  logic [6:0] trim,
  output logic       CLK,
  output real        VDD12
);

  localparam int AXIS_SIZE = 64;
  localparam int RING_SIZE = 8;
  localparam int CODES = 128;
  localparam int NOMINAL_CODE = 64;
  localparam int LOOP_STEPS = 20;
  localparam real WAIT_NS = 10.0;

  // regulator table
  int  ldo_supplies, ldo_temperatures;
  real ldo_supply [0:AXIS_SIZE-1];
  real ldo_temperature [0:AXIS_SIZE-1];
  real ldo_vdd12 [0:AXIS_SIZE-1][0:AXIS_SIZE-1];
  real supply_up;

  // the generator's reference takes V_SW - swing_offset, 0 as built, through an R_0 scaled by 1 / reference_scale
  real swing_offset;
  real reference_scale;

  // generator at code 64, per volt of swing
  int  generator_temperatures, generator_swings;
  real generator_temperature [0:AXIS_SIZE-1];
  real generator_swing [0:AXIS_SIZE-1];
  real generator_icomp [0:AXIS_SIZE-1][0:AXIS_SIZE-1];
  real generator_iref [0:AXIS_SIZE-1][0:AXIS_SIZE-1];

  // trim dac ratios
  int  dac_codes;
  real dac_ratio [0:CODES-1];

  // ring table, held as logarithms
  int  ring_tails, ring_temperatures;
  real ring_tail [0:RING_SIZE-1];
  real ring_temperature [0:RING_SIZE-1];
  real ring_frequency [0:RING_SIZE-1][0:RING_SIZE-1];
  real ring_swing [0:RING_SIZE-1][0:RING_SIZE-1];
  real ring_vdd12 [0:RING_SIZE-1][0:RING_SIZE-1];
  real frequency_per_volt, swing_per_volt;

  string corner;
  bit    loaded = 1'b0;

  // working point
  real tail_current, swing, frequency;
  bit  powered;

  initial begin
    CLK = 1'b0;
    VDD12 = 0.0;
    read_parameters();
    loaded = 1'b1;
  end

  // parameter file

  // Icarus 13 crashes on $fgets into a string of an automatic task, so the parser's strings are static
  string file, line, key;

  task read_parameters();
    int    fd, count, rows_ldo, rows_generator, rows_ring, index, outer, inner;
    int    code;
    real   a, b, c, d, e;
    bit    seen_supply;

    file = PARAMS;
    void'($value$plusargs("caltide_params=%s", file));
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "caltide: cannot open parameter file %s", file);

    ldo_supplies = 0;
    generator_temperatures = 0;
    ring_tails = 0;
    dac_codes = 0;
    rows_ldo = 0;
    rows_generator = 0;
    rows_ring = 0;
    supply_up = -1.0;
    swing_offset = 0.0;
    reference_scale = 1.0;
    seen_supply = 1'b0;
    corner = "";

    while ($fgets(line, fd)) begin
      key = "";
      count = $sscanf(line, "%s", key);
      if (count < 1 || key.len() == 0 || key.substr(0, 0) == "#") continue;

      if (key == "corner") begin
        count = $sscanf(line, "%s %s", key, corner);
        if (count != 2) $fatal(1, "caltide: %s: bad line: %s", file, line);
      end else if (key == "supply_up") begin
        count = $sscanf(line, "%s %f", key, a);
        if (count != 2) $fatal(1, "caltide: %s: bad line: %s", file, line);
        supply_up = a;
      end else if (key == "swing_offset") begin
        count = $sscanf(line, "%s %f", key, a);
        if (count != 2 || a < 0.0) $fatal(1, "caltide: %s: bad line: %s", file, line);
        swing_offset = a;
      end else if (key == "reference_scale") begin
        count = $sscanf(line, "%s %f", key, a);
        if (count != 2 || a <= 0.0) $fatal(1, "caltide: %s: bad line: %s", file, line);
        reference_scale = a;
      end else if (key == "ldo_grid") begin
        count = $sscanf(line, "%s %d %d", key, ldo_supplies, ldo_temperatures);
        if (count != 3 || !grid_fits(ldo_supplies, AXIS_SIZE) || !grid_fits(ldo_temperatures, AXIS_SIZE))
          $fatal(1, "caltide: %s: bad grid: %s", file, line);
      end else if (key == "ldo") begin
        count = $sscanf(line, "%s %f %f %f", key, a, b, c);
        if (count != 4 || rows_ldo >= ldo_supplies * ldo_temperatures)
          $fatal(1, "caltide: %s: bad or extra row: %s", file, line);
        outer = rows_ldo / ldo_temperatures;
        inner = rows_ldo % ldo_temperatures;
        place(ldo_supply[outer], a, inner == 0, "ldo VDDH", line);
        place(ldo_temperature[inner], b, outer == 0, "ldo temperature", line);
        ldo_vdd12[outer][inner] = c;
        rows_ldo++;
      end else if (key == "generator_grid") begin
        count = $sscanf(line, "%s %d %d", key, generator_temperatures, generator_swings);
        if (count != 3 || !grid_fits(generator_temperatures, AXIS_SIZE) || !grid_fits(generator_swings, AXIS_SIZE))
          $fatal(1, "caltide: %s: bad grid: %s", file, line);
      end else if (key == "generator") begin
        count = $sscanf(line, "%s %f %f %f %f", key, a, b, c, d);
        if (count != 5 || rows_generator >= generator_temperatures * generator_swings)
          $fatal(1, "caltide: %s: bad or extra row: %s", file, line);
        outer = rows_generator / generator_swings;
        inner = rows_generator % generator_swings;
        place(generator_temperature[outer], a, inner == 0, "generator temperature", line);
        place(generator_swing[inner], b, outer == 0, "generator swing", line);
        generator_icomp[outer][inner] = c;
        generator_iref[outer][inner] = d;
        rows_generator++;
      end else if (key == "dac") begin
        count = $sscanf(line, "%s %d %f", key, code, a);
        if (count != 3 || code != dac_codes || code >= CODES)
          $fatal(1, "caltide: %s: dac rows must run from code 0 to 127: %s", file, line);
        dac_ratio[code] = a;
        dac_codes++;
      end else if (key == "ring_grid") begin
        count = $sscanf(line, "%s %d %d", key, ring_tails, ring_temperatures);
        if (count != 3 || !grid_fits(ring_tails, RING_SIZE) || !grid_fits(ring_temperatures, RING_SIZE))
          $fatal(1, "caltide: %s: bad grid: %s", file, line);
      end else if (key == "ring") begin
        count = $sscanf(line, "%s %f %f %f %f %f", key, a, b, c, d, e);
        if (count != 6 || rows_ring >= ring_tails * ring_temperatures || a <= 0.0 || d <= 0.0 || e <= 0.0)
          $fatal(1, "caltide: %s: bad or extra row: %s", file, line);
        outer = rows_ring / ring_temperatures;
        inner = rows_ring % ring_temperatures;
        place(ring_tail[outer], $ln(a), inner == 0, "ring tail", line);
        place(ring_temperature[inner], b, outer == 0, "ring temperature", line);
        ring_vdd12[outer][inner] = c;
        ring_frequency[outer][inner] = $ln(d);
        ring_swing[outer][inner] = $ln(e);
        rows_ring++;
      end else if (key == "ring_supply") begin
        count = $sscanf(line, "%s %f %f %f %f %f", key, a, b, c, d, e);
        if (count != 6 || d <= 0.0 || e <= 0.0) $fatal(1, "caltide: %s: bad line: %s", file, line);
        supply_slopes(a, b, c, d, e, line);
        seen_supply = 1'b1;
      end else begin
        $fatal(1, "caltide: %s: unknown key %s", file, key);
      end
    end
    $fclose(fd);

    if (corner == "") $fatal(1, "caltide: %s names no corner", file);
    if (supply_up <= 0.0) $fatal(1, "caltide: %s gives no supply_up", file);
    if (ldo_supplies == 0 || rows_ldo != ldo_supplies * ldo_temperatures)
      $fatal(1, "caltide: %s: ldo table has %0d rows", file, rows_ldo);
    if (generator_temperatures == 0 || rows_generator != generator_temperatures * generator_swings)
      $fatal(1, "caltide: %s: generator table has %0d rows", file, rows_generator);
    if (dac_codes != CODES) $fatal(1, "caltide: %s: dac table has %0d codes", file, dac_codes);
    if (ring_tails == 0 || rows_ring != ring_tails * ring_temperatures)
      $fatal(1, "caltide: %s: ring table has %0d rows", file, rows_ring);
    if (!seen_supply) $fatal(1, "caltide: %s gives no ring_supply point", file);
    for (index = 0; index < CODES; index++)
      if (dac_ratio[index] <= 0.0) $fatal(1, "caltide: %s: dac ratio at code %0d is not positive", file, index);
  endtask

  function automatic bit grid_fits(input int count, input int size);
    return count >= 2 && count <= size;
  endfunction

  // the first row on an axis value sets it, and every later row must repeat it exactly
  task automatic place(inout real slot, input real value, input bit first, input string what, input string line);
    if (first) slot = value;
    else if (value != slot) $fatal(1, "caltide: %s off the grid: %s", what, line);
  endtask

  // the supply point must sit on a grid point of the ring table, so that its slopes come from VDD12 alone
  task automatic supply_slopes(input real tail, input real celsius, input real vdd, input real freq, input real sw,
                               input string line);
    int outer, inner;
    bit found;
    found = 1'b0;
    for (outer = 0; outer < ring_tails; outer++)
      for (inner = 0; inner < ring_temperatures; inner++)
        if (!found && $abs($ln(tail) - ring_tail[outer]) < 1e-9 && $abs(celsius - ring_temperature[inner]) < 1e-9) begin
          if ($abs(vdd - ring_vdd12[outer][inner]) < 1e-3)
            $fatal(1, "caltide: ring_supply is less than 1 mV off its grid point: %s", line);
          frequency_per_volt = ($ln(freq) - ring_frequency[outer][inner]) / (vdd - ring_vdd12[outer][inner]);
          swing_per_volt = ($ln(sw) - ring_swing[outer][inner]) / (vdd - ring_vdd12[outer][inner]);
          found = 1'b1;
        end
    if (!found) $fatal(1, "caltide: ring_supply is not on the ring grid (read it after the ring rows): %s", line);
  endtask

  // interpolation

  // the axes of the tables, each a list of grid points in rising order
  typedef enum int {LDO_SUPPLY, LDO_TEMPERATURE, GENERATOR_TEMPERATURE, GENERATOR_SWING, RING_TAIL,
                    RING_TEMPERATURE} axis_t;

  function automatic int axis_points(input axis_t axis);
    case (axis)
      LDO_SUPPLY:            return ldo_supplies;
      LDO_TEMPERATURE:       return ldo_temperatures;
      GENERATOR_TEMPERATURE: return generator_temperatures;
      GENERATOR_SWING:       return generator_swings;
      RING_TAIL:             return ring_tails;
      default:               return ring_temperatures;
    endcase
  endfunction

  function automatic real axis_value(input axis_t axis, input int index);
    case (axis)
      LDO_SUPPLY:            return ldo_supply[index];
      LDO_TEMPERATURE:       return ldo_temperature[index];
      GENERATOR_TEMPERATURE: return generator_temperature[index];
      GENERATOR_SWING:       return generator_swing[index];
      RING_TAIL:             return ring_tail[index];
      default:               return ring_temperature[index];
    endcase
  endfunction

  // the lower index of the grid interval that holds x; the end intervals extend outwards, so that x beyond
  // the grid is extrapolated from them
  function automatic int bracket(input axis_t axis, input real x);
    int index;
    index = 0;
    while (index < axis_points(axis) - 2 && x >= axis_value(axis, index + 1)) index++;
    return index;
  endfunction

  // x's offset in the interval from grid point index to the next, 0 at the one and 1 at the other
  function automatic real offset_in(input axis_t axis, input int index, input real x);
    return (x - axis_value(axis, index)) / (axis_value(axis, index + 1) - axis_value(axis, index));
  endfunction

  function automatic real bilinear(input real u, input real v, input real low_low, input real low_high,
                                   input real high_low, input real high_high);
    return (1.0 - u) * ((1.0 - v) * low_low + v * low_high) + u * ((1.0 - v) * high_low + v * high_high);
  endfunction

  function automatic real regulator(input real supply, input real celsius);
    int  i, j;
    real u, v;
    i = bracket(LDO_SUPPLY, supply);
    u = offset_in(LDO_SUPPLY, i, supply);
    j = bracket(LDO_TEMPERATURE, celsius);
    v = offset_in(LDO_TEMPERATURE, j, celsius);
    return bilinear(u, v, ldo_vdd12[i][j], ldo_vdd12[i][j + 1], ldo_vdd12[i + 1][j], ldo_vdd12[i + 1][j + 1]);
  endfunction

  // c(T) / R_0(T)
  function automatic real compensation(input real celsius, input real sw);
    int  i, j;
    real u, v;
    i = bracket(GENERATOR_TEMPERATURE, celsius);
    u = offset_in(GENERATOR_TEMPERATURE, i, celsius);
    j = bracket(GENERATOR_SWING, sw);
    v = offset_in(GENERATOR_SWING, j, sw);
    return bilinear(u, v, generator_icomp[i][j], generator_icomp[i][j + 1], generator_icomp[i + 1][j],
                    generator_icomp[i + 1][j + 1]);
  endfunction

  // M(code, T), the code's ratio against code 64 times code 64's ratio at T
  function automatic real dac_gain(input int code, input real celsius, input real sw);
    int  i, j;
    real u, v, iref;
    i = bracket(GENERATOR_TEMPERATURE, celsius);
    u = offset_in(GENERATOR_TEMPERATURE, i, celsius);
    j = bracket(GENERATOR_SWING, sw);
    v = offset_in(GENERATOR_SWING, j, sw);
    iref = bilinear(u, v, generator_iref[i][j], generator_iref[i][j + 1], generator_iref[i + 1][j],
                    generator_iref[i + 1][j + 1]);
    return dac_ratio[code] / dac_ratio[NOMINAL_CODE] * iref / compensation(celsius, sw);
  endfunction

  // Lagrange weight of grid point k at x; it spans the whole axis, so a ring axis holds only a few points
  function automatic real lagrange(input axis_t axis, input int k, input real x);
    real weight;
    weight = 1.0;
    for (int m = 0; m < axis_points(axis); m++)
      if (m != k) weight *= (x - axis_value(axis, m)) / (axis_value(axis, k) - axis_value(axis, m));
    return weight;
  endfunction

  // ring frequency and swing
  task automatic ring(input real tail, input real celsius, input real vdd, output real log_frequency,
                      output real log_swing);
    real weight, grid_vdd12;
    log_frequency = 0.0;
    log_swing = 0.0;
    grid_vdd12 = 0.0;
    for (int i = 0; i < ring_tails; i++)
      for (int j = 0; j < ring_temperatures; j++) begin
        weight = lagrange(RING_TAIL, i, $ln(tail)) * lagrange(RING_TEMPERATURE, j, celsius);
        log_frequency += weight * ring_frequency[i][j];
        log_swing += weight * ring_swing[i][j];
        grid_vdd12 += weight * ring_vdd12[i][j];
      end
    log_frequency += frequency_per_volt * (vdd - grid_vdd12);
    log_swing += swing_per_volt * (vdd - grid_vdd12);
  endtask

  // loop through the swing, I_REF = M(code) c(T) (V_SW(I_REF, T) - V_OFF) / R_0(T)
  task automatic working_point(input int code, input real celsius, input real vdd, output real tail, output real sw,
                       output real freq);
    real log_frequency, log_swing;
    tail = $exp((ring_tail[0] + ring_tail[ring_tails - 1]) / 2.0);
    for (int step = 0; step < LOOP_STEPS; step++) begin
      ring(tail, celsius, vdd, log_frequency, log_swing);
      sw = $exp(log_swing);
      tail = dac_gain(code, celsius, sw) * compensation(celsius, sw) * reference_scale * (sw - swing_offset);
    end
    ring(tail, celsius, vdd, log_frequency, log_swing);
    sw = $exp(log_swing);
    freq = $exp(log_frequency);
  endtask

  // oscillator
  always begin
    wait (loaded);
    VDD12 = regulator(VDDH, temperature);
    powered = VDD12 >= supply_up;
    if (!powered) begin
      CLK = 1'b0;
      #(WAIT_NS);
    end else if ($isunknown(trim)) begin
      CLK = 1'bx;
      #(WAIT_NS);
    end else begin
      working_point(trim, temperature, VDD12, tail_current, swing, frequency);
      if (CLK !== 1'b1 && CLK !== 1'b0) CLK = 1'b0;
      #(0.5e9 / frequency);
      CLK = ~CLK;
    end
  end

endmodule

`default_nettype wire
