// ==============================================================================
// etaram_model.sv           Real-number model of the Etaram macro
// ==============================================================================

`timescale 1ns / 1ps

// Every number comes from the block simulations of the model bench at one
// corner (+model_params=FILE, written by measure/model_blocks.py). A read is
// evaluated at the rising edge from the clock path, the bitline equation,
// the VGND balance of its generator and the read buffer's trip point and
// delays, and DOUT and QCAL_H change at the times that these give.

module etaram_model (
  input  real         VDD,
  input  real         VSS,
  input  real         VDDH,
  input  logic        CLK,
  input  logic [6:0]  A,
  input  logic [15:0] D,
  input  logic        WE,
  input  logic        EN,
  output logic [15:0] DOUT,
  input  logic        PWR_ON_WEAK,
  input  logic        PWR_ON,
  input  logic        CAL,
  input  logic        CAL_WE,
  input  logic        CAL_D,
  input  logic [2:0]  CODE_A,
  input  logic [2:0]  CODE_B,
  output logic [15:0] QCAL_H
);

  // ----------------------------------------------------------------------------
  // Organisation and grids
  // ----------------------------------------------------------------------------

  localparam int ROWS          = 128;
  localparam int COLUMNS       = 16;
  localparam int GROUP         = 8;
  localparam int IDLE_CELLS    = 128;   // 127 rows and the replica row
  localparam int LEAKERS       = 128;
  localparam int STACKS        = 8;
  localparam int CODES         = 8;
  localparam int RBL_POINTS    = 17;    // vdd * k / 16
  localparam int VGND_POINTS   = 11;    // 0 and 0.25 mV doubling to 128 mV
  localparam int SUPPLY_POINTS = 10;    // 0.20 to 0.65 V
  localparam int TRACE_POINTS  = 16384;
  localparam int BISECTIONS    = 60;

  localparam int READ1 = 0, READ0 = 1, IDLE = 2;
  localparam int LEAKER = 0, STACK = 1, STACK_OFF = 2, BUF_HIGH = 3, BUF_LOW = 4;

  // A read is modelled only at the supply of the block simulations
  localparam real SUPPLY_TOLERANCE = 5e-3;
  localparam real WINDOW_LIMIT_NS  = 1000.0;
  localparam real COMMAND_NS       = 1.0;

  function automatic real vgnd_grid(input int k);
    return k == 0 ? 0.0 : 0.25e-3 * (2.0 ** (k - 1));
  endfunction

  function automatic real supply_grid(input int j);
    return 0.20 + 0.05 * j;
  endfunction

  // ----------------------------------------------------------------------------
  // Parameters of the corner
  // ----------------------------------------------------------------------------

  real vdd_corner, vddh_corner;
  real t_clk_rwl, t_clk_lato, t_clk_strobe, t_clk_rwl_fall;
  real c_bitline, t_rbl_fall;
  real t_buf_rise, t_buf_fall, t_qcal;

  real rbl_table  [0:2][0:RBL_POINTS - 1];
  real trip_table [0:VGND_POINTS - 1];
  real vgnd_table [0:4][0:SUPPLY_POINTS - 1][0:VGND_POINTS - 1];

  string corner = "";
  bit    loaded = 1'b0;

  // Clock edges, and the high phase that the next read is evaluated for
  real rise_ns, fall_ns, high_ns;

  // Read-inverter offsets that a bench may set, as mismatch would give them
  real trip_offset [0:COLUMNS - 1];

  task automatic take(input string name, input real value, inout int count);
    count++;
    if      (name == "vdd")            vdd_corner     = value;
    else if (name == "vddh")           vddh_corner    = value;
    else if (name == "t_clk_rwl")      t_clk_rwl      = value;
    else if (name == "t_clk_lato")     t_clk_lato     = value;
    else if (name == "t_clk_strobe")   t_clk_strobe   = value;
    else if (name == "t_clk_rwl_fall") t_clk_rwl_fall = value;
    else if (name == "c_bitline")      c_bitline      = value;
    else if (name == "t_rbl_fall")     t_rbl_fall     = value;
    else if (name == "t_buf_rise")     t_buf_rise     = value;
    else if (name == "t_buf_fall")     t_buf_fall     = value;
    else if (name == "t_qcal")         t_qcal         = value;
    else if (entry(name, "i_read1_", RBL_POINTS) >= 0)
      rbl_table[READ1][entry(name, "i_read1_", RBL_POINTS)] = value;
    else if (entry(name, "i_read0_", RBL_POINTS) >= 0)
      rbl_table[READ0][entry(name, "i_read0_", RBL_POINTS)] = value;
    else if (entry(name, "i_idle_", RBL_POINTS) >= 0)
      rbl_table[IDLE][entry(name, "i_idle_", RBL_POINTS)] = value;
    else if (entry(name, "trip_", VGND_POINTS) >= 0)
      trip_table[entry(name, "trip_", VGND_POINTS)] = value;
    else if (grid_entry(name, "i_leaker_") >= 0)   set_grid(LEAKER, grid_entry(name, "i_leaker_"), value);
    else if (grid_entry(name, "i_stack_") >= 0)    set_grid(STACK, grid_entry(name, "i_stack_"), value);
    else if (grid_entry(name, "i_stackoff_") >= 0) set_grid(STACK_OFF, grid_entry(name, "i_stackoff_"), value);
    else if (grid_entry(name, "i_bufhigh_") >= 0)  set_grid(BUF_HIGH, grid_entry(name, "i_bufhigh_"), value);
    else if (grid_entry(name, "i_buflow_") >= 0)   set_grid(BUF_LOW, grid_entry(name, "i_buflow_"), value);
    else $fatal(1, "etaram_model: unknown parameter '%s'", name);
  endtask

  task automatic set_grid(input int which, input int place, input real value);
    vgnd_table[which][place / VGND_POINTS][place % VGND_POINTS] = value;
  endtask

  // Index of a table entry NAME = PREFIX k, -1 for another name
  function automatic int entry(input string name, input string prefix, input int points);
    string tail;
    int    k;
    if (name.len() <= prefix.len() || name.substr(0, prefix.len() - 1) != prefix) return -1;
    tail = name.substr(prefix.len(), name.len() - 1);
    if ($sscanf(tail, "%d", k) != 1 || $sformatf("%0d", k) != tail || k < 0 || k >= points)
      $fatal(1, "etaram_model: garbled parameter name '%s'", name);
    return k;
  endfunction

  // Place j * VGND_POINTS + k of an entry NAME = PREFIX j_k, -1 for another
  // name. The stack tables share a prefix, so "i_stack_" must not take
  // "i_stackoff_".
  function automatic int grid_entry(input string name, input string prefix);
    string tail, first, second;
    int    j, k, split;
    if (name.len() <= prefix.len() || name.substr(0, prefix.len() - 1) != prefix) return -1;
    tail = name.substr(prefix.len(), name.len() - 1);
    if (tail.substr(0, 2) == "off") return -1;

    // Verilog reads an underscore as part of a number, so split by hand
    split = -1;
    for (int n = 0; n < tail.len(); n++) if (tail.substr(n, n) == "_") split = n;
    if (split < 1 || split == tail.len() - 1) $fatal(1, "etaram_model: garbled parameter name '%s'", name);
    first = tail.substr(0, split - 1);
    second = tail.substr(split + 1, tail.len() - 1);
    if ($sscanf(first, "%d", j) != 1 || $sscanf(second, "%d", k) != 1
        || $sformatf("%0d_%0d", j, k) != tail
        || j < 0 || j >= SUPPLY_POINTS || k < 0 || k >= VGND_POINTS)
      $fatal(1, "etaram_model: garbled parameter name '%s'", name);
    return j * VGND_POINTS + k;
  endfunction

  // Expected count: 11 scalars, three bitline tables, the trip table and
  // five supply-by-VGND tables, each entry once
  localparam int PARAMETER_COUNT = 11 + 3 * RBL_POINTS + VGND_POINTS
                                 + 5 * SUPPLY_POINTS * VGND_POINTS;

  task automatic load(input string path);
    int    handle, count, fields;
    string line, name, text;
    real   value;

    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "etaram_model: cannot open parameter file '%s'", path);
    count = 0;
    while (!$feof(handle)) begin
      if ($fgets(line, handle) == 0) continue;
      if (line.len() == 1 && line == "\n") continue;
      if (line.len() > 1 && line.substr(line.len() - 1, line.len() - 1) == "\n")
        line = line.substr(0, line.len() - 2);
      if (line.len() == 0) continue;
      if (line.substr(0, 0) == "#") begin
        if ($sscanf(line, "# corner %s", text) == 1) corner = text;
        continue;
      end
      fields = $sscanf(line, "%s %g %s", name, value, text);
      if (fields != 2) $fatal(1, "etaram_model: garbled line '%s' in %s", line, path);
      take(name, value, count);
    end
    $fclose(handle);

    if (count != PARAMETER_COUNT)
      $fatal(1, "etaram_model: %s holds %0d parameters, %0d expected", path, count, PARAMETER_COUNT);
    if (corner == "") $fatal(1, "etaram_model: %s names no corner", path);
    if (c_bitline <= 0.0 || t_buf_rise <= 0.0 || t_buf_fall <= 0.0 || vdd_corner <= 0.0)
      $fatal(1, "etaram_model: %s holds a delay, capacitance or supply that is not positive", path);
    if (t_clk_rwl * 1e9 <= COMMAND_NS || t_clk_lato * 1e9 <= COMMAND_NS)
      $fatal(1, "etaram_model: %s puts the wordline or LATO within %.1f ns of the edge", path, COMMAND_NS);
    loaded = 1'b1;
  endtask

  // ----------------------------------------------------------------------------
  // Device currents
  // ----------------------------------------------------------------------------

  // Bitline tables at the corner's supply, linear in the bitline level
  function automatic real rbl_current(input int which, input real level);
    real position, share;
    int  k;
    position = level / vdd_corner * (RBL_POINTS - 1);
    if (position <= 0.0) return rbl_table[which][0];
    if (position >= RBL_POINTS - 1) return rbl_table[which][RBL_POINTS - 1];
    k = $floor(position);
    share = position - k;
    return rbl_table[which][k] * (1.0 - share) + rbl_table[which][k + 1] * share;
  endfunction

  function automatic int vgnd_index(input real vgnd);
    int k;
    k = 0;
    while (k < VGND_POINTS - 2 && vgnd > vgnd_grid(k + 1)) k++;
    return k;
  endfunction

  function automatic real trip_point(input real vgnd);
    int  k;
    real share;
    k = vgnd_index(vgnd);
    share = (vgnd - vgnd_grid(k)) / (vgnd_grid(k + 1) - vgnd_grid(k));
    return trip_table[k] * (1.0 - share) + trip_table[k + 1] * share;
  endfunction

  // Supply by VGND tables, bilinear
  function automatic real vgnd_current(input int which, input real supply, input real vgnd);
    int  j, k;
    real across, along;
    j = $floor((supply - supply_grid(0)) / 0.05);
    if (j < 0) j = 0;
    if (j > SUPPLY_POINTS - 2) j = SUPPLY_POINTS - 2;
    across = (supply - supply_grid(j)) / 0.05;
    k = vgnd_index(vgnd);
    along = (vgnd - vgnd_grid(k)) / (vgnd_grid(k + 1) - vgnd_grid(k));
    return (1.0 - across) * ((1.0 - along) * vgnd_table[which][j][k] + along * vgnd_table[which][j][k + 1])
         + across * ((1.0 - along) * vgnd_table[which][j + 1][k] + along * vgnd_table[which][j + 1][k + 1]);
  endfunction

  // ----------------------------------------------------------------------------
  // VGND of one generator
  // ----------------------------------------------------------------------------

  // The leakers and the buffers feed VGND, the 1 + code switched stacks and
  // the 7 - code stacks held off drain it:
  //   n I_leak + n_high I_buf,high + n_low I_buf,low
  //     = (1 + code) I_stack + (7 - code) I_stack,off
  // Every term is monotonic in VGND, so bisection finds the one root. A root
  // above the grid is returned as the grid's top with vgnd_clipped set.
  bit vgnd_clipped;

  function automatic real balance(input real vgnd, input int code, input real supply,
                                  input int leakers, input int high, input int low);
    return leakers * vgnd_current(LEAKER, supply, vgnd)
         + high    * vgnd_current(BUF_HIGH, supply, vgnd)
         + low     * vgnd_current(BUF_LOW, supply, vgnd)
         - (1 + code)          * vgnd_current(STACK, supply, vgnd)
         - (STACKS - 1 - code) * vgnd_current(STACK_OFF, supply, vgnd);
  endfunction

  function automatic real vgnd_level(input int code, input real supply,
                                     input int leakers, input int high, input int low);
    real lower, upper, middle;
    lower = 0.0;
    upper = vgnd_grid(VGND_POINTS - 1);
    vgnd_clipped = 1'b0;
    if (balance(lower, code, supply, leakers, high, low) <= 0.0) return 0.0;
    if (balance(upper, code, supply, leakers, high, low) > 0.0) begin
      vgnd_clipped = 1'b1;
      return upper;
    end
    repeat (BISECTIONS) begin
      middle = 0.5 * (lower + upper);
      if (balance(middle, code, supply, leakers, high, low) > 0.0) lower = middle;
      else upper = middle;
    end
    return 0.5 * (lower + upper);
  endfunction

  // A generator's VGND at the corner's supply depends only on its code and
  // on how many of its bitlines stay high, so it is solved once for each
  real vgnd_cache [0:CODES - 1][0:GROUP];
  bit  vgnd_cached[0:CODES - 1][0:GROUP];

  function automatic real group_vgnd(input int code, input real supply, input int high, input int low);
    if (supply != vdd_corner) return vgnd_level(code, supply, LEAKERS, high, low);
    if (!vgnd_cached[code][high]) begin
      vgnd_cache[code][high] = vgnd_level(code, supply, LEAKERS, high, low);
      vgnd_cached[code][high] = 1'b1;
    end
    return vgnd_cache[code][high];
  endfunction

  // ----------------------------------------------------------------------------
  // Bitline equation
  // ----------------------------------------------------------------------------

  // C dV/dt = 128 I_idle(V) - I_read(V), from VDDP at the wordline's rise.
  // The trace is kept for both stored values, in steps of at most a
  // thousandth of the supply, by the midpoint rule.
  real trace_time [0:1][0:TRACE_POINTS - 1];
  real trace_level[0:1][0:TRACE_POINTS - 1];
  int  trace_count[0:1];

  function automatic real bitline_slope(input int stored, input real level);
    return (IDLE_CELLS * rbl_current(IDLE, level)
            - rbl_current(stored ? READ1 : READ0, level)) / c_bitline;
  endfunction

  task automatic trace_bitline(input int stored);
    real time_s, level, slope, half, step, limit;
    int  n;
    limit = WINDOW_LIMIT_NS * 1e-9;
    time_s = 0.0;
    level = vdd_corner;
    n = 0;
    trace_time[stored][0] = 0.0;
    trace_level[stored][0] = level;
    while (time_s < limit) begin
      slope = bitline_slope(stored, level);
      step = slope == 0.0 ? 1e-9 : vdd_corner * 1e-3 / (slope < 0.0 ? -slope : slope);
      if (step > 1e-9) step = 1e-9;
      half = level + 0.5 * step * slope;
      level = level + step * bitline_slope(stored, half);
      if (level < 0.0) level = 0.0;
      if (level > vdd_corner) level = vdd_corner;
      time_s = time_s + step;
      n++;
      if (n >= TRACE_POINTS) $fatal(1, "etaram_model: bitline trace needs more than %0d points", TRACE_POINTS);
      trace_time[stored][n] = time_s;
      trace_level[stored][n] = level;
    end
    trace_count[stored] = n + 1;
  endtask

  function automatic real bitline_at(input int stored, input real after_s);
    int lower, upper, middle;
    real share;
    lower = 0;
    upper = trace_count[stored] - 1;
    if (after_s <= 0.0) return trace_level[stored][0];
    if (after_s >= trace_time[stored][upper]) return trace_level[stored][upper];
    while (upper - lower > 1) begin
      middle = (lower + upper) / 2;
      if (trace_time[stored][middle] <= after_s) lower = middle;
      else upper = middle;
    end
    share = (after_s - trace_time[stored][lower]) / (trace_time[stored][upper] - trace_time[stored][lower]);
    return trace_level[stored][lower] * (1.0 - share) + trace_level[stored][upper] * share;
  endfunction

  // First time at which the bitline falls below a level, or -1. The
  // equation is autonomous in one variable and the level is clamped at
  // VDDP, so each trace is monotonic and a bisection finds the crossing.
  function automatic real bitline_crossing(input int stored, input real level);
    int  lower, upper, middle;
    real share;
    upper = trace_count[stored] - 1;
    if (trace_level[stored][upper] >= level) return -1.0;
    if (trace_level[stored][0] < level) return 0.0;
    lower = 0;
    while (upper - lower > 1) begin
      middle = (lower + upper) / 2;
      if (trace_level[stored][middle] < level) upper = middle;
      else lower = middle;
    end
    share = (trace_level[stored][lower] - level) / (trace_level[stored][lower] - trace_level[stored][upper]);
    return trace_time[stored][lower] + share * (trace_time[stored][upper] - trace_time[stored][lower]);
  endfunction

  // ----------------------------------------------------------------------------
  // One read of a row
  // ----------------------------------------------------------------------------

  // Window: the wordline's rise to the strobe, in seconds, from the clock's
  // last high phase
  real window_s;

  function automatic real strobe_window();
    return (high_ns + t_clk_strobe * 1e9) * 1e-9 - t_clk_rwl;
  endfunction

  // Result of the last evaluation
  logic [15:0] read_bits;
  real         read_rise_s [0:COLUMNS - 1];   // DOUT rise after the edge, or -1
  real         read_vgnd   [0:1];
  real         change_s    [0:COLUMNS - 1];   // last DOUT change after the edge, or -1
  real         read_high_level;               // bitline storing 0, at the strobe
  real         read_low_level;                // bitline storing 1, at the strobe

  task automatic evaluate(input logic [15:0] stored, input logic [2:0] code_a, input logic [2:0] code_b,
                          input real supply);
    int  high, low, group;
    real trip, crossing;
    window_s = strobe_window();
    for (group = 0; group < 2; group++) begin
      high = 0;
      low = 0;
      for (int column = group * GROUP; column < (group + 1) * GROUP; column++) begin
        if (stored[column]) low++;
        else high++;
      end
      read_vgnd[group] = group_vgnd(group == 0 ? code_a : code_b, supply, high, low);
    end
    read_high_level = bitline_at(0, window_s);
    read_low_level = bitline_at(1, window_s);
    for (int column = 0; column < COLUMNS; column++) begin
      trip = trip_point(read_vgnd[column / GROUP]) + trip_offset[column];
      crossing = bitline_crossing(stored[column], trip);
      if (crossing >= 0.0 && crossing < window_s) begin
        read_bits[column] = 1'b1;
        read_rise_s[column] = t_clk_rwl + crossing + t_buf_rise;
      end else begin
        read_bits[column] = 1'b0;
        read_rise_s[column] = -1.0;
      end
    end
  endtask

  // Codes 0 to 7 of one generator that read the replica row back in both
  // patterns. Column j holds CAL_D xor (j odd).
  function automatic logic [7:0] passing_set(input int group);
    logic [7:0]  passing;
    logic [15:0] pattern;
    passing = '0;
    for (int code = 0; code < CODES; code++) begin
      passing[code] = 1'b1;
      for (int data = 0; data < 2; data++) begin
        pattern = data ? 16'h5555 : 16'hAAAA;
        evaluate(pattern, code[2:0], code[2:0], vdd_corner);
        if (read_bits[group * GROUP +: GROUP] != pattern[group * GROUP +: GROUP]) passing[code] = 1'b0;
      end
    end
    return passing;
  endfunction

  // ----------------------------------------------------------------------------
  // Array
  // ----------------------------------------------------------------------------

  logic [15:0] rows [0:ROWS - 1];
  logic [15:0] replica;
  logic [15:0] latch;           // output latch L of each read buffer
  logic [15:0] driven;          // DOUT from the drivers, ahead of the clamps

  task automatic store_word(input int row, input logic [15:0] data);
    rows[row] = data;
  endtask

  // ----------------------------------------------------------------------------
  // Cycle
  // ----------------------------------------------------------------------------

  real         access_ns;       // last DOUT change of the last read, after its edge
  real         access_worst_ns;
  int          reads, unmodelled_reads;
  bit          powered;
  logic [6:0]  address;
  logic [15:0] data;
  logic        write_enable, enable;

  assign powered = PWR_ON_WEAK || PWR_ON;

  initial begin
    string path;
    foreach (trip_offset[column]) trip_offset[column] = 0.0;
    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "etaram_model: no +model_params=FILE");
    load(path);
    trace_bitline(0);
    trace_bitline(1);
    high_ns = 500.0;
    access_ns = -1.0;
    access_worst_ns = -1.0;
    reads = 0;
    unmodelled_reads = 0;
    latch = 'x;
    replica = 'x;
    foreach (rows[row]) rows[row] = 'x;
    driven = 'x;
    QCAL_H = '0;
  end

  // DOUT's driver and the calibration latch sit on VDDP. With VDDP off the
  // drivers lose their state and the level shifters' inputs are held low.
  always @(powered) begin
    if (!powered) begin
      latch = 'x;
      driven = 'x;
      QCAL_H = '0;
    end
  end

  // The clamps hold DOUT low while ISO, the inverse of PWR_ON_WEAK, is high
  assign DOUT = PWR_ON_WEAK ? driven : '0;

  always @(negedge CLK) begin
    fall_ns = $realtime;
    if (powered && fall_ns > rise_ns) begin
      if (rise_ns > 0.0 && (fall_ns - rise_ns) - high_ns > 1.0 && reads > 0)
        $display("etaram_model: clock high for %.1f ns, reads were evaluated for %.1f ns",
                 fall_ns - rise_ns, high_ns);
      high_ns = fall_ns - rise_ns;
      if (CAL) schedule_qcal(latch);
    end
  end

  task automatic schedule_qcal(input logic [15:0] value);
    QCAL_H <= #((t_clk_strobe + t_qcal) * 1e9) value;
  endtask

  // The node's inputs are latched at the edge. CAL, CAL_WE, CAL_D and the
  // codes come from the state machine's flops, which change just after the
  // edge that starts the cycle they command, so they are taken COMMAND_NS
  // later, well ahead of the wordline.
  always @(posedge CLK) begin
    rise_ns = $realtime;
    address = A;
    data = D;
    write_enable = WE;
    enable = EN;
    #(COMMAND_NS);
    if (powered && loaded) cycle();
  end

  task automatic cycle();
    bit          node_read, node_write, replica_read, replica_write, modelled;
    logic [15:0] stored, previous;

    node_read     = !CAL && enable && !write_enable;
    node_write    = !CAL && enable && write_enable;
    replica_read  = CAL && !CAL_WE;
    replica_write = CAL && CAL_WE;

    if (node_write) rows[address] = data;
    if (replica_write) replica = CAL_D ? 16'h5555 : 16'hAAAA;
    if (!(node_read || replica_read)) return;

    stored = replica_read ? replica : rows[address];
    modelled = (VDD - VSS) > vdd_corner - SUPPLY_TOLERANCE && (VDD - VSS) < vdd_corner + SUPPLY_TOLERANCE
            && !$isunknown(stored) && !$isunknown({CODE_A, CODE_B});
    reads++;
    previous = latch;
    if (!modelled) begin
      unmodelled_reads++;
      $display("etaram_model: read at %.1f ns not modelled (VDD %.3f V against %.3f V, or unknown data or code)",
               rise_ns, VDD - VSS, vdd_corner);
      latch = 'x;
      driven <= #(t_clk_lato * 1e9 - COMMAND_NS) 'x;
      return;
    end

    evaluate(stored, CODE_A, CODE_B, VDD - VSS);
    latch = read_bits;
    schedule_dout(previous, read_bits);
  endtask

  // When the output latch opens it first takes the read inverter's output,
  // low while the bitline is still high, so a bit that held 1 falls, and it
  // rises again once its bitline has crossed the trip point.
  task automatic schedule_dout(input logic [15:0] previous, input logic [15:0] result);
    real last_s, fall_s;
    last_s = -1.0;
    fall_s = t_clk_lato + t_buf_fall;
    for (int column = 0; column < COLUMNS; column++) begin
      change_s[column] = -1.0;
      if (previous[column] !== 1'b0 && (!result[column] || read_rise_s[column] > fall_s)) begin
        drive(column, 1'b0, fall_s);
        change_s[column] = fall_s;
      end
      if (result[column] && previous[column] !== 1'b1 || result[column] && read_rise_s[column] > fall_s) begin
        drive(column, 1'b1, read_rise_s[column]);
        change_s[column] = read_rise_s[column];
      end
      if (change_s[column] > last_s) last_s = change_s[column];
    end
    access_ns = last_s < 0.0 ? -1.0 : last_s * 1e9;
    if (access_ns > access_worst_ns) access_worst_ns = access_ns;
  endtask

  // Nonblocking with an intra-assignment delay, so that each change keeps
  // its own column and value
  task automatic drive(input int column, input logic value, input real after_s);
    driven[column] <= #(after_s * 1e9 - COMMAND_NS) value;
  endtask

endmodule
