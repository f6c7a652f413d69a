// SCPA real-number model
`timescale 1ns / 1ps

module scpa_model;

  localparam int HALVES = 2;
  localparam int SEGMENTS = 15;
  localparam int BITS = 6;
  localparam real PI = 3.14159265358979;

  // Nets of one half: the top plate, the bottom plates of segments 1 to 15 and bits 0 to 5, and SUB
  localparam int TOP = 0;
  localparam int FIRST_BIT = SEGMENTS + 1;
  localparam int SUB = SEGMENTS + BITS + 1;
  localparam int NETS = SUB + 1;

  // Nodes of the network solve; each half comes to it as a Norton source at its top plate
  localparam int GROUND = -1;
  localparam int TOP_P = 0, TOP_N = 1, BLOCK_P = 2, BALUN_P = 3, BLOCK_N = 4, BALUN_N = 5;
  localparam int MID = 6, RFOUT = 7;
  localparam int NODES = 8;

  // Defaults are typical values, from signoff sim signoff/scpa.toml model --corner tt: the array from its
  // extracted layout with every coupling of a bottom plate put to ground, the switches and driver
  // capacitances from the slice schematics, the pin, taps, feed and SUB switch from top_pin, testsw and
  // top_feed at their transmit bias (sort values at mid-rail with the feed open), the 0.2 pF pad of the die,
  // and the network from spice/network.spice with its MIMs. model/scpa_typical.txt holds the same run
  // with the array's couplings.
  real vdd = 1.8;
  real frequency = 915e6;

  // array, each half
  real c_segment [HALVES][1:SEGMENTS];
  real c_segment_plate [HALVES][1:SEGMENTS];
  real c_bit [HALVES][BITS];
  real c_bit_plate [HALVES][BITS];
  real c_bridge [HALVES];
  real c_sub [HALVES];
  real c_top [HALVES];
  real c_top_cross = 15.68e-15;
  // other couplings within a half, by net number, from a parameter file
  real c_coupling [HALVES][NETS][NETS];
  real c_bit_typical [BITS] = '{12.18e-15, 24.41e-15, 48.65e-15, 97.15e-15, 194.23e-15, 388.12e-15};
  real c_bit_plate_typical [BITS] = '{52.3e-15, 60.7e-15, 72.1e-15, 113.8e-15, 156.6e-15, 161.5e-15};

  // switches and output capacitance of the slices
  real r_up_segment = 88.13;
  real r_down_segment = 88.40;
  real c_driver_segment = 34.37e-15;
  real r_up_bit [BITS] = '{1170.2, 821.4, 418.1, 382.7, 208.4, 127.3};
  real r_down_bit [BITS] = '{1132.4, 816.0, 420.6, 383.8, 210.3, 128.1};
  real c_driver_bit [BITS] = '{2.87e-15, 3.96e-15, 7.58e-15, 8.31e-15, 14.95e-15, 21.00e-15};

  // bottom-plate wiring of the array in series with each switch, from spice/array_wiring.spice
  real r_wiring_segment [HALVES][1:SEGMENTS];
  real r_wiring_bit [HALVES][BITS];
  real r_wiring_segment_typical = 11.1;
  real r_wiring_bit_typical [BITS] = '{52.7, 26.3, 24.7, 12.1, 8.8, 7.4};

  // loads on TOP and SUB outside the array, in transmit and at sort
  real g_sub_switch [HALVES] = '{37.4e-6, 37.4e-6};
  real c_sub_switch [HALVES] = '{0.64e-15, 0.64e-15};
  real g_taps [HALVES] = '{8.92e-6, 8.92e-6};
  real c_taps [HALVES] = '{7.56e-15, 7.56e-15};
  real g_pin [HALVES] = '{2.85e-6, 2.85e-6};
  real c_pin [HALVES] = '{143.2e-15, 143.2e-15};
  real g_feed [HALVES] = '{4.58e-6, 4.58e-6};
  real c_feed [HALVES] = '{3.75e-15, 3.75e-15};
  real c_taps_sort [HALVES] = '{118.3e-15, 118.3e-15};
  real c_pin_sort [HALVES] = '{144.4e-15, 144.4e-15};
  real c_feed_sort [HALVES] = '{9.85e-15, 9.85e-15};
  real c_pad = 0.2e-12;

  // off-core network
  real c_block [HALVES] = '{20.0e-12, 20.0e-12};
  real l_series [HALVES] = '{18.4e-9, 18.4e-9};
  real r_series [HALVES] = '{7.052, 7.052};
  real l_balun_through = 12.5e-9;
  real r_balun_through = 4.791;
  real l_balun_shunt = 12.5e-9;
  real r_balun_shunt = 4.791;
  real c_balun_cross = 2.4165e-12;
  real c_balun_shunt = 2.4165e-12;
  real c_match = 1.6018e-12;
  real l_match = 5.77e-9;
  real r_match = 2.2115;
  real r_load = 50.0;

  // test-pin weights, volts, when a run gives them
  real weight_segment [HALVES][1:SEGMENTS];
  real weight_bit [HALVES][BITS];
  bit has_weights = 0;

  // Nodal equations Y V = I, of one half (NETS nodes) and then of the network (NODES nodes)
  real y_re [NETS][NETS];
  real y_im [NETS][NETS];
  real i_re [NETS];
  real i_im [NETS];
  real v_re [NODES];
  real v_im [NODES];

  // each half as a Norton source at its top plate
  real norton_y_re [HALVES];
  real norton_y_im [HALVES];
  real norton_i_re [HALVES];
  real norton_i_im [HALVES];

  // Each half with m segments on and its segment plates eliminated, for m = 0 to 15. The bits take
  // 64 states under each m, so this keeps the elimination of the 15 segment plates out of each code.
  localparam int KEPT = BITS + 2;
  real kept_y_re [HALVES][SEGMENTS + 1][KEPT][KEPT];
  real kept_y_im [HALVES][SEGMENTS + 1][KEPT][KEPT];
  real kept_i_re [HALVES][SEGMENTS + 1][KEPT];
  real kept_i_im [HALVES][SEGMENTS + 1][KEPT];
  bit prepared = 0;

  // results of the last solve
  real amplitude;
  real power_dbm;
  real phase_deg;

  // set the typical array
  initial begin
    for (int h = 0; h < HALVES; h++) begin
      for (int k = 1; k <= SEGMENTS; k++) begin
        c_segment[h][k] = 96.9e-15;
        c_segment_plate[h][k] = 128.0e-15;
        r_wiring_segment[h][k] = r_wiring_segment_typical;
        weight_segment[h][k] = 0.0;
      end
      for (int b = 0; b < BITS; b++) begin
        c_bit[h][b] = c_bit_typical[b];
        c_bit_plate[h][b] = c_bit_plate_typical[b];
        r_wiring_bit[h][b] = r_wiring_bit_typical[b];
        weight_bit[h][b] = 0.0;
      end
      for (int a = 0; a < NETS; a++) for (int b = 0; b < NETS; b++) c_coupling[h][a][b] = 0.0;
      c_bridge[h] = 115.3e-15;
      c_sub[h] = 45.0e-15;
      c_top[h] = 147.9e-15;
    end
  end

  // Complex arithmetic on (re, im) pairs

  task automatic complex_divide(input real a_re, a_im, b_re, b_im, output real z_re, z_im);
    real norm;
    norm = b_re * b_re + b_im * b_im;
    if (norm == 0.0) $fatal(1, "scpa_model: division by a zero phasor");
    z_re = (a_re * b_re + a_im * b_im) / norm;
    z_im = (a_im * b_re - a_re * b_im) / norm;
  endtask

  function automatic real omega();
    return 2.0 * PI * frequency;
  endfunction

  // admittance of a coil with its series loss
  task automatic coil(input real l, r, output real y_re_out, y_im_out);
    complex_divide(1.0, 0.0, r, omega() * l, y_re_out, y_im_out);
  endtask

  // Stamps into the nodal equations

  task automatic clear_equations(input int size);
    for (int row = 0; row < size; row++) begin
      for (int column = 0; column < size; column++) begin
        y_re[row][column] = 0.0;
        y_im[row][column] = 0.0;
      end
      i_re[row] = 0.0;
      i_im[row] = 0.0;
    end
  endtask

  task automatic admittance(input int a, b, input real g, b_susceptance);
    if (a != GROUND) begin
      y_re[a][a] += g;
      y_im[a][a] += b_susceptance;
    end
    if (b != GROUND) begin
      y_re[b][b] += g;
      y_im[b][b] += b_susceptance;
    end
    if (a != GROUND && b != GROUND) begin
      y_re[a][b] -= g;
      y_im[a][b] -= b_susceptance;
      y_re[b][a] -= g;
      y_im[b][a] -= b_susceptance;
    end
  endtask

  task automatic capacitor(input int a, b, input real c);
    admittance(a, b, 0.0, omega() * c);
  endtask

  task automatic series_coil(input int a, b, input real l, r);
    real g, b_susceptance;
    coil(l, r, g, b_susceptance);
    admittance(a, b, g, b_susceptance);
  endtask

  // A bottom plate driven by source (its fundamental phasor) behind the switch resistance r
  task automatic switch_plate(input int plate, input real r, source);
    admittance(plate, GROUND, 1.0 / r, 0.0);
    i_re[plate] += source / r;
  endtask

  // Eliminate the nets first to last of a half. The admittance matrix of a passive network keeps a nonzero
  // diagonal, so no pivoting is needed. The rows and columns run past the last net and wrap round to the
  // top plate (net 0), which is never eliminated and ends as the Norton source of the half. The products
  // are written out, because this loop carries most of the run time.
  task automatic eliminate(input int first, last);
    int row, column;
    real norm, factor_re, factor_im, pivot_re, pivot_im;
    for (int pivot = first; pivot <= last; pivot++) begin
      pivot_re = y_re[pivot][pivot];
      pivot_im = y_im[pivot][pivot];
      norm = pivot_re * pivot_re + pivot_im * pivot_im;
      if (norm == 0.0) $fatal(1, "scpa_model: net %0d of a half has no admittance", pivot);
      for (int step = pivot + 1; step <= NETS; step++) begin
        row = step % NETS;
        if (y_re[row][pivot] != 0.0 || y_im[row][pivot] != 0.0) begin
          factor_re = (y_re[row][pivot] * pivot_re + y_im[row][pivot] * pivot_im) / norm;
          factor_im = (y_im[row][pivot] * pivot_re - y_re[row][pivot] * pivot_im) / norm;
          for (int next = pivot + 1; next <= NETS; next++) begin
            column = next % NETS;
            if (y_re[pivot][column] != 0.0 || y_im[pivot][column] != 0.0) begin
              y_re[row][column] -= factor_re * y_re[pivot][column] - factor_im * y_im[pivot][column];
              y_im[row][column] -= factor_re * y_im[pivot][column] + factor_im * y_re[pivot][column];
            end
          end
          i_re[row] -= factor_re * i_re[pivot] - factor_im * i_im[pivot];
          i_im[row] -= factor_re * i_im[pivot] + factor_im * i_re[pivot];
        end
      end
    end
  endtask

  // net of a half that holds place k of the kept block: TOP, bits 0 to 5, SUB
  function automatic int kept_net(input int k);
    return k == 0 ? TOP : FIRST_BIT + k - 1;
  endfunction

  // Gaussian elimination of the network with partial pivoting
  task automatic solve_equations();
    int pivot, row, column, k;
    real best, size, norm, factor_re, factor_im, swap, sum_re, sum_im;
    for (column = 0; column < NODES; column++) begin
      pivot = column;
      best = 0.0;
      for (row = column; row < NODES; row++) begin
        size = y_re[row][column] * y_re[row][column] + y_im[row][column] * y_im[row][column];
        if (size > best) begin
          best = size;
          pivot = row;
        end
      end
      if (best == 0.0) $fatal(1, "scpa_model: singular nodal equations at node %0d", column);
      if (pivot != column) begin
        for (k = 0; k < NODES; k++) begin
          swap = y_re[column][k]; y_re[column][k] = y_re[pivot][k]; y_re[pivot][k] = swap;
          swap = y_im[column][k]; y_im[column][k] = y_im[pivot][k]; y_im[pivot][k] = swap;
        end
        swap = i_re[column]; i_re[column] = i_re[pivot]; i_re[pivot] = swap;
        swap = i_im[column]; i_im[column] = i_im[pivot]; i_im[pivot] = swap;
      end

      norm = best;
      for (row = column + 1; row < NODES; row++) begin
        if (y_re[row][column] != 0.0 || y_im[row][column] != 0.0) begin
          factor_re = (y_re[row][column] * y_re[column][column] + y_im[row][column] * y_im[column][column]) / norm;
          factor_im = (y_im[row][column] * y_re[column][column] - y_re[row][column] * y_im[column][column]) / norm;
          for (k = column; k < NODES; k++) begin
            if (y_re[column][k] != 0.0 || y_im[column][k] != 0.0) begin
              y_re[row][k] -= factor_re * y_re[column][k] - factor_im * y_im[column][k];
              y_im[row][k] -= factor_re * y_im[column][k] + factor_im * y_re[column][k];
            end
          end
          sum_re = factor_re * i_re[column] - factor_im * i_im[column];
          sum_im = factor_re * i_im[column] + factor_im * i_re[column];
          i_re[row] -= sum_re;
          i_im[row] -= sum_im;
        end
      end
    end

    // back substitution
    for (row = NODES - 1; row >= 0; row--) begin
      sum_re = i_re[row];
      sum_im = i_im[row];
      for (k = row + 1; k < NODES; k++) begin
        sum_re -= y_re[row][k] * v_re[k] - y_im[row][k] * v_im[k];
        sum_im -= y_re[row][k] * v_im[k] + y_im[row][k] * v_re[k];
      end
      // Icarus 13 crashes on an array element as a task output, so the quotient goes through locals.
      complex_divide(sum_re, sum_im, y_re[row][row], y_im[row][row], factor_re, factor_im);
      v_re[row] = factor_re;
      v_im[row] = factor_im;
    end
  endtask

  // Transmit at one code

  // One half with its first segments_on segments selected, reduced to TOP, the bits and SUB. A bottom
  // plate swings 0 to VDD, whose fundamental is 2/pi VDD. A selected switch spends half the period on
  // each rail, so it is taken as the mean of its pull-up and pull-down, and an idle one holds its plate
  // at VSS through its pull-down. The sources are those of the P half; the N half, on the opposite
  // carrier phase, takes them negated.
  task automatic build_half(input int h, input int segments_on);
    real fundamental;
    clear_equations(NETS);
    fundamental = 2.0 / PI * vdd;

    // segments on TOP, thermometer from segment 1
    for (int k = 1; k <= SEGMENTS; k++) begin
      capacitor(k, TOP, c_segment[h][k]);
      capacitor(k, GROUND, c_segment_plate[h][k] + c_driver_segment);
      if (k <= segments_on)
        switch_plate(k, 0.5 * (r_up_segment + r_down_segment) + r_wiring_segment[h][k], fundamental);
      else switch_plate(k, r_down_segment + r_wiring_segment[h][k], 0.0);
    end

    // binary bits on SUB, their switches come with the code
    for (int b = 0; b < BITS; b++) begin
      capacitor(FIRST_BIT + b, SUB, c_bit[h][b]);
      capacitor(FIRST_BIT + b, GROUND, c_bit_plate[h][b] + c_driver_bit[b]);
    end

    // couplings between the plates and to the other plate node
    for (int a = 0; a < NETS; a++)
      for (int b = a + 1; b < NETS; b++)
        if (c_coupling[h][a][b] != 0.0) capacitor(a, b, c_coupling[h][a][b]);

    // bridge, and the rest of SUB with its reset switch
    capacitor(SUB, TOP, c_bridge[h]);
    admittance(SUB, GROUND, g_sub_switch[h], omega() * (c_sub[h] + c_sub_switch[h]));

    // top plate: array wiring, pad, protection, test taps and DC feed (VDD is AC ground)
    admittance(TOP, GROUND, g_pin[h] + g_taps[h] + g_feed[h],
                   omega() * (c_top[h] + c_pad + c_pin[h] + c_taps[h] + c_feed[h]));

    // eliminate the segment plates and keep the rest
    eliminate(1, SEGMENTS);
    for (int row = 0; row < KEPT; row++) begin
      for (int column = 0; column < KEPT; column++) begin
        kept_y_re[h][segments_on][row][column] = y_re[kept_net(row)][kept_net(column)];
        kept_y_im[h][segments_on][row][column] = y_im[kept_net(row)][kept_net(column)];
      end
      kept_i_re[h][segments_on][row] = i_re[kept_net(row)];
      kept_i_im[h][segments_on][row] = i_im[kept_net(row)];
    end
  endtask

  task automatic prepare();
    for (int h = 0; h < HALVES; h++)
      for (int m = 0; m <= SEGMENTS; m++) build_half(h, m);
    prepared = 1;
  endtask

  // One half at a code, as the Norton source that it presents at its top plate
  task automatic stamp_half(input int h, input int code, input real sign);
    int segments_on;
    real fundamental;
    segments_on = code >> BITS;
    fundamental = 2.0 / PI * vdd;
    for (int row = 0; row < KEPT; row++) begin
      for (int column = 0; column < KEPT; column++) begin
        y_re[kept_net(row)][kept_net(column)] = kept_y_re[h][segments_on][row][column];
        y_im[kept_net(row)][kept_net(column)] = kept_y_im[h][segments_on][row][column];
      end
      i_re[kept_net(row)] = kept_i_re[h][segments_on][row];
      i_im[kept_net(row)] = kept_i_im[h][segments_on][row];
    end

    // bit switches of this code
    for (int b = 0; b < BITS; b++) begin
      if (((code >> b) & 1) == 1)
        switch_plate(FIRST_BIT + b, 0.5 * (r_up_bit[b] + r_down_bit[b]) + r_wiring_bit[h][b], fundamental);
      else switch_plate(FIRST_BIT + b, r_down_bit[b] + r_wiring_bit[h][b], 0.0);
    end

    // the half as seen from the network
    eliminate(FIRST_BIT, SUB);
    norton_y_re[h] = y_re[TOP][TOP];
    norton_y_im[h] = y_im[TOP][TOP];
    norton_i_re[h] = sign * i_re[TOP];
    norton_i_im[h] = sign * i_im[TOP];
  endtask


  task automatic transmit(input int code);
    real power;
    if (code < 0 || code > 1023) $fatal(1, "scpa_model: code %0d is outside 0 to 1023", code);
    if (!prepared) prepare();
    stamp_half(0, code, 1.0);
    stamp_half(1, code, -1.0);

    // both halves at their top plates
    clear_equations(NODES);
    admittance(TOP_P, GROUND, norton_y_re[0], norton_y_im[0]);
    i_re[TOP_P] = norton_i_re[0];
    i_im[TOP_P] = norton_i_im[0];
    admittance(TOP_N, GROUND, norton_y_re[1], norton_y_im[1]);
    i_re[TOP_N] = norton_i_re[1];
    i_im[TOP_N] = norton_i_im[1];
    capacitor(TOP_P, TOP_N, c_top_cross);

    // DC blocks and series coils
    capacitor(TOP_P, BLOCK_P, c_block[0]);
    series_coil(BLOCK_P, BALUN_P, l_series[0], r_series[0]);
    capacitor(TOP_N, BLOCK_N, c_block[1]);
    series_coil(BLOCK_N, BALUN_N, l_series[1], r_series[1]);

    // lattice balun and L-match into the load
    series_coil(BALUN_P, MID, l_balun_through, r_balun_through);
    series_coil(BALUN_N, GROUND, l_balun_shunt, r_balun_shunt);
    capacitor(BALUN_N, MID, c_balun_cross);
    capacitor(BALUN_P, GROUND, c_balun_shunt);
    capacitor(MID, GROUND, c_match);
    series_coil(MID, RFOUT, l_match, r_match);
    admittance(RFOUT, GROUND, 1.0 / r_load, 0.0);

    solve_equations();
    amplitude = $sqrt(v_re[RFOUT] * v_re[RFOUT] + v_im[RFOUT] * v_im[RFOUT]);
    power = amplitude * amplitude / (2.0 * r_load);
    // Code 0 gives no output; its power is left at -1000 dBm rather than minus infinity.
    if (power > 0.0) power_dbm = 10.0 * $log10(power / 1e-3);
    else power_dbm = -1000.0;
    phase_deg = $atan2(v_im[RFOUT], v_re[RFOUT]) * 180.0 / PI;
  endtask

  // Static test-pin relation

  // At sort the network is off, each bottom plate sits on a rail, and a step of one plate from VSS to VDD
  // shares its charge over TOP and SUB, which the bridge joins.
  function automatic real top_total(input int h);
    real total;
    total = c_bridge[h] + c_top[h] + c_top_cross + c_pad + c_pin_sort[h] + c_taps_sort[h] + c_feed_sort[h];
    for (int k = 1; k <= SEGMENTS; k++) total += c_segment[h][k];
    return total;
  endfunction

  function automatic real sub_total(input int h);
    real total;
    total = c_bridge[h] + c_sub[h] + c_sub_switch[h];
    for (int b = 0; b < BITS; b++) total += c_bit[h][b];
    return total;
  endfunction

  function automatic real determinant(input int h);
    return top_total(h) * sub_total(h) - c_bridge[h] * c_bridge[h];
  endfunction

  function automatic real segment_step(input int h, input int k);
    return vdd * c_segment[h][k] * sub_total(h) / determinant(h);
  endfunction

  function automatic real bit_step(input int h, input int b);
    return vdd * c_bit[h][b] * c_bridge[h] / determinant(h);
  endfunction

  // Turn measured weights into capacitances through the static relation, with every other capacitance at
  // its typical value. The sums sit on both sides of the relation, so it is iterated; each pass shrinks
  // the error by the share of the array in the top-plate total (about 0.7).
  task automatic weights_to_capacitances(input int h);
    real top_sum, sub_sum, scale;
    prepared = 0;
    for (int pass = 0; pass < 100; pass++) begin
      top_sum = top_total(h);
      sub_sum = sub_total(h);
      scale = (top_sum * sub_sum - c_bridge[h] * c_bridge[h]) / vdd;
      for (int k = 1; k <= SEGMENTS; k++) c_segment[h][k] = weight_segment[h][k] * scale / sub_sum;
      for (int b = 0; b < BITS; b++) c_bit[h][b] = weight_bit[h][b] * scale / c_bridge[h];
    end
  endtask

  // Parameter file: one "name half index value" a line, half p, n or - for both

  task set_value(input string name, input int h, input int index, input real value);
    bit known;
    known = 1;
    prepared = 0;
    if ((name == "c_segment" || name == "c_segment_plate" || name == "weight_segment" || name == "r_wiring_segment") &&
        (index < 1 || index > SEGMENTS))
      $fatal(1, "scpa_model: segment %0d of %s does not exist", index, name);
    if ((name == "c_bit" || name == "c_bit_plate" || name == "weight_bit" || name == "r_up_bit" ||
         name == "r_down_bit" || name == "c_driver_bit" || name == "r_wiring_bit") && (index < 0 || index >= BITS))
      $fatal(1, "scpa_model: bit %0d of %s does not exist", index, name);
    if (name == "vdd") vdd = value;
    else if (name == "frequency") frequency = value;
    else if (name == "c_segment") c_segment[h][index] = value;
    else if (name == "c_segment_plate") c_segment_plate[h][index] = value;
    else if (name == "c_bit") c_bit[h][index] = value;
    else if (name == "c_bit_plate") c_bit_plate[h][index] = value;
    else if (name == "c_bridge") c_bridge[h] = value;
    else if (name == "c_sub") c_sub[h] = value;
    else if (name == "c_top") c_top[h] = value;
    else if (name == "c_top_cross") c_top_cross = value;
    else if (name == "c_coupling") begin
      // index is 100 a + b for nets a < b
      if (index / 100 >= index % 100 || index % 100 >= NETS)
        $fatal(1, "scpa_model: coupling index %0d is not 100 a + b with a < b < %0d", index, NETS);
      c_coupling[h][index / 100][index % 100] = value;
    end
    else if (name == "r_up_segment") r_up_segment = value;
    else if (name == "r_down_segment") r_down_segment = value;
    else if (name == "r_up_bit") r_up_bit[index] = value;
    else if (name == "r_down_bit") r_down_bit[index] = value;
    else if (name == "r_wiring_segment") r_wiring_segment[h][index] = value;
    else if (name == "r_wiring_bit") r_wiring_bit[h][index] = value;
    else if (name == "c_driver_segment") c_driver_segment = value;
    else if (name == "c_driver_bit") c_driver_bit[index] = value;
    else if (name == "c_taps_sort") c_taps_sort[h] = value;
    else if (name == "c_pin_sort") c_pin_sort[h] = value;
    else if (name == "c_feed_sort") c_feed_sort[h] = value;
    else if (name == "g_sub_switch") g_sub_switch[h] = value;
    else if (name == "c_sub_switch") c_sub_switch[h] = value;
    else if (name == "g_taps") g_taps[h] = value;
    else if (name == "c_taps") c_taps[h] = value;
    else if (name == "g_pin") g_pin[h] = value;
    else if (name == "c_pin") c_pin[h] = value;
    else if (name == "c_pad") c_pad = value;
    else if (name == "g_feed") g_feed[h] = value;
    else if (name == "c_feed") c_feed[h] = value;
    else if (name == "c_block") c_block[h] = value;
    else if (name == "l_series") l_series[h] = value;
    else if (name == "r_series") r_series[h] = value;
    else if (name == "l_balun_through") l_balun_through = value;
    else if (name == "r_balun_through") r_balun_through = value;
    else if (name == "l_balun_shunt") l_balun_shunt = value;
    else if (name == "r_balun_shunt") r_balun_shunt = value;
    else if (name == "c_balun_cross") c_balun_cross = value;
    else if (name == "c_balun_shunt") c_balun_shunt = value;
    else if (name == "c_match") c_match = value;
    else if (name == "l_match") l_match = value;
    else if (name == "r_match") r_match = value;
    else if (name == "r_load") r_load = value;
    else if (name == "weight_segment") begin
      weight_segment[h][index] = value;
      has_weights = 1;
    end
    else if (name == "weight_bit") begin
      weight_bit[h][index] = value;
      has_weights = 1;
    end
    else known = 0;
    if (!known) $fatal(1, "scpa_model: unknown parameter %s", name);
  endtask

  function automatic bit whole_number(input string text);
    if (text.len() == 0) return 0;
    for (int position = 0; position < text.len(); position++)
      if (text[position] < "0" || text[position] > "9") return 0;
    return 1;
  endfunction

  // Icarus 13 compares strings only with ==, and not in automatic tasks, so these two are static.
  task load_parameters(input string path);
    int handle, count, line, index, first, last;
    string text, name, half, index_text, rest;
    real value;
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "scpa_model: cannot open parameter file %s", path);
    line = 0;
    while ($fgets(text, handle)) begin
      line++;
      if (text == "\n" || text.substr(0, 0) == "#") continue;
      rest = "";
      count = $sscanf(text, "%s %s %s %f %s", name, half, index_text, value, rest);
      if (count != 4 || rest != "" || !whole_number(index_text))
        $fatal(1, "scpa_model: %s line %0d is not 'name half index value'", path, line);
      index = index_text.atoi();
      if (half == "p") begin
        first = 0;
        last = 0;
      end else if (half == "n") begin
        first = 1;
        last = 1;
      end else if (half == "-") begin
        first = 0;
        last = HALVES - 1;
      end else begin
        $fatal(1, "scpa_model: %s line %0d: half %s is not p, n or -", path, line, half);
      end
      if (index < 0 || (index > SEGMENTS && name != "c_coupling"))
        $fatal(1, "scpa_model: %s line %0d: index %0d out of range", path, line, index);
      for (int h = first; h <= last; h++) set_value(name, h, index, value);
    end
    $fclose(handle);
    if (has_weights) begin
      weights_to_capacitances(0);
      weights_to_capacitances(1);
    end
  endtask

endmodule
