// Real-valued model of the nouread read path, with its parameters read from a file.
module nouread_model (
  input  real         VDD,    // V
  input  real         VSS,    // V
  input  real         IBIAS,  // current sunk from the pin, A (2e-6 nominal)
  input  wire         EN,
  input  wire         CLK,
  input  wire         RE,
  input  wire  [3:0]  A,
  input  wire  [2:0]  ICODE,
  input  wire  [1:0]  PSEL,
  output logic [15:0] Q
);
  timeunit 1ns;
  timeprecision 1fs;

  localparam real SECOND = 1e9;           // time units per second
  localparam real NOMINAL_BIAS = 2e-6;    // A
  localparam real UNPROGRAMMED = 1e9;     // ohm
  localparam real SUPPLY_LOW = 1.62;      // V
  localparam real SUPPLY_HIGH = 1.98;     // V
  localparam real NEVER = -1.0;

  // PARAMETERS
  // Each code has its own current, bitline steps, capacitances, knee and sense delay. The
  // step and the capacitance below the knee depend on what the column read last, because the
  // sel nodes of the disabled units keep the bitline level of that read.
  localparam int CODES = 5;
  localparam int HISTORIES = 3;
  localparam int WAKE = 0;                // first read after EN rises
  localparam int AFTER_ONE = 1;
  localparam int AFTER_ZERO = 2;
  localparam int PER_CODE = 10;
  localparam int PARAMETERS = PER_CODE * CODES + 8;
  string code_names [0:PER_CODE-1] = '{"i_code", "v_step", "v_step_one", "v_step_zero", "c_low", "c_low_one",
                                       "c_low_zero", "v_knee", "c_high", "t_sense"};
  string other_names [0:7] = '{"v_trip", "v_clamp", "t_pulse0", "t_pulse1", "t_pulse2", "t_pulse3",
                               "t_wake", "t_rp"};
  string parameter_names [0:PARAMETERS-1];
  real parameter_values [0:PARAMETERS-1];

  real i_code [0:CODES-1];                      // A at the nominal bias, codes 10 to 18 uA
  real v_step [0:HISTORIES-1][0:CODES-1];       // V, the ramp after the step taken back to RP rising
  real c_low [0:HISTORIES-1][0:CODES-1];        // F, below the knee
  real v_knee [0:CODES-1];    // V
  real c_high [0:CODES-1];    // F, above the knee
  real t_sense [0:CODES-1];   // s, trip crossing to SO on the code's own ramp
  real v_trip;                // V
  real v_clamp;               // V
  real t_pulse [0:3];         // s
  real t_wake;                // s
  real t_rp;                  // s

  // CELLS
  // A cell that set_cell has not written is unprogrammed. The flags start at 0 before any
  // process runs, so a bench may set cells at time 0.
  real resistance [0:15][0:15];   // ohm, [row][column]
  bit  written [0:15][0:15];

  // What each column read last, and what it had read when the present read began
  int history [0:15];
  int read_history [0:15];

  // STATE
  real         access_time = NEVER;   // s, last read, RP rising to the slowest 1 bit's sense output
  real         awake_at = 1e30;       // s, when the bias has settled
  logic        rp = 1'b0;             // read pulse
  logic        reading = 1'b0;
  logic        spoiled;               // something the read depends on moved during it
  real         read_start;            // s, RP rising
  real         read_current;          // A
  int          read_code;             // 0 to 4, codes 10 to 18 uA
  logic [3:0]  read_row;

  initial Q = 'x;

  function automatic real now();
    return $realtime / SECOND;
  endfunction

  // PARAMETER FILE
  function automatic void name_parameters();
    for (int p = 0; p < PER_CODE; p++)
      for (int k = 0; k < CODES; k++)
        parameter_names[p * CODES + k] = $sformatf("%s%0d", code_names[p], 10 + 2 * k);
    for (int k = 0; k < 8; k++) parameter_names[PER_CODE * CODES + k] = other_names[k];
  endfunction

  function automatic int parameter_index(input string name);
    for (int k = 0; k < PARAMETERS; k++)
      if (parameter_names[k] == name) return k;
    return -1;
  endfunction

  task automatic load_parameters();
    string path, line, name, extra;
    int file, number, count, index;
    real value;
    bit seen [0:PARAMETERS-1];

    name_parameters();
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "nouread_model: no parameter file, give +params=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "nouread_model: cannot open %s", path);
    for (int k = 0; k < PARAMETERS; k++) seen[k] = 1'b0;

    number = 0;
    while ($fgets(line, file)) begin
      number++;
      if ($sscanf(line, "%s", name) < 1) continue;
      if (name.substr(0, 0) == "#") continue;
      count = $sscanf(line, "%s %f %s", name, value, extra);
      if (count != 2)
        $fatal(1, "nouread_model: %s:%0d: expected a name and a number", path, number);
      index = parameter_index(name);
      if (index < 0)
        $fatal(1, "nouread_model: %s:%0d: unknown parameter %s", path, number, name);
      if (seen[index])
        $fatal(1, "nouread_model: %s:%0d: %s given twice", path, number, name);
      // The step may be negative, where RP's edge pulls the bitline below ground
      if (name.substr(0, 5) == "v_step" ? !(value > -1.0e30 && value < 1.0e30) : !(value > 0.0 && value < 1.0e30))
        $fatal(1, "nouread_model: %s:%0d: %s must be %s", path, number, name,
               name.substr(0, 5) == "v_step" ? "finite" : "positive and finite");
      parameter_values[index] = value;
      seen[index] = 1'b1;
    end
    $fclose(file);

    for (int k = 0; k < PARAMETERS; k++)
      if (!seen[k])
        $fatal(1, "nouread_model: %s: parameter %s missing", path, parameter_names[k]);

    for (int k = 0; k < CODES; k++) begin
      i_code[k] = parameter_values[k];
      for (int h = 0; h < HISTORIES; h++) begin
        v_step[h][k] = parameter_values[(1 + h) * CODES + k];
        c_low[h][k] = parameter_values[(4 + h) * CODES + k];
      end
      v_knee[k] = parameter_values[7 * CODES + k];
      c_high[k] = parameter_values[8 * CODES + k];
      t_sense[k] = parameter_values[9 * CODES + k];
    end
    v_trip = parameter_values[PER_CODE * CODES];
    v_clamp = parameter_values[PER_CODE * CODES + 1];
    for (int k = 0; k < 4; k++) t_pulse[k] = parameter_values[PER_CODE * CODES + 2 + k];
    t_wake = parameter_values[PER_CODE * CODES + 6];
    t_rp = parameter_values[PER_CODE * CODES + 7];
  endtask

  // CELL ACCESS
  task automatic set_cell(input int row, input int column, input real ohms);
    if (row < 0 || row > 15 || column < 0 || column > 15)
      $fatal(1, "nouread_model: no cell at row %0d, column %0d", row, column);
    if (!(ohms > 0.0))
      $fatal(1, "nouread_model: cell %0d, %0d: resistance must be positive", row, column);
    resistance[row][column] = ohms;
    written[row][column] = 1'b1;
  endtask

  function automatic real cell_ohms(input logic [3:0] row, input int column);
    return written[row][column] ? resistance[row][column] : UNPROGRAMMED;
  endfunction

  // BITLINE
  // During the pulse dv/dt = (I - v / R) / C from v_step when RP rises, with C = c_low below
  // the knee and c_high above it, and v held at the clamp of the DAC. The step and c_low are
  // those of the column's last read h.
  function automatic real settle(input real start, input real target, input real tau, input real seconds);
    return target + (start - target) * $exp(-seconds / tau);
  endfunction

  // Time to rise from start to level on the way to target, NEVER if it stays below
  function automatic real reach(input real start, input real level, input real target, input real tau);
    if (start >= level) return 0.0;
    if (target <= level) return NEVER;
    return -tau * $ln((target - level) / (target - start));
  endfunction

  function automatic real charge(input real ohms, input real amps, input int code, input int h,
                                 input real seconds);
    real v, knee_time;
    v = v_step[h][code];
    knee_time = reach(v, v_knee[code], amps * ohms, ohms * c_low[h][code]);
    if (v >= v_knee[code])
      v = settle(v, amps * ohms, ohms * c_high[code], seconds);
    else if (knee_time == NEVER || seconds <= knee_time)
      v = settle(v, amps * ohms, ohms * c_low[h][code], seconds);
    else
      v = settle(v_knee[code], amps * ohms, ohms * c_high[code], seconds - knee_time);
    return v < v_clamp ? v : v_clamp;
  endfunction

  // Time from RP rising to the bitline crossing the trip, NEVER if it stays below
  function automatic real crossing(input real ohms, input real amps, input int code, input int h);
    real knee_time, rest;
    if (v_clamp <= v_trip) return NEVER;
    if (v_step[h][code] >= v_knee[code] || v_trip <= v_knee[code])
      return reach(v_step[h][code], v_trip, amps * ohms,
                   ohms * (v_step[h][code] < v_knee[code] ? c_low[h][code] : c_high[code]));
    knee_time = reach(v_step[h][code], v_knee[code], amps * ohms, ohms * c_low[h][code]);
    rest = reach(v_knee[code], v_trip, amps * ohms, ohms * c_high[code]);
    return knee_time == NEVER || rest == NEVER ? NEVER : knee_time + rest;
  endfunction

  // A bit reads 1 when the bitline is above the trip a sense delay before the capture, and
  // its sense output flips a sense delay after the crossing
  function automatic logic sensed(input real ohms, input real amps, input int code, input int h,
                                  input real width);
    return width > t_sense[code] && charge(ohms, amps, code, h, width - t_sense[code]) >= v_trip;
  endfunction

  // Bitline voltage of a column of the word being read, 0 V once the discharge has cleared it
  function automatic real bitline(input int column);
    if (!rp) return 0.0;
    return charge(cell_ohms(read_row, column), read_current, read_code, read_history[column],
                  now() - read_start);
  endfunction

  // Codes 5 to 7 give 18 uA
  function automatic int code_index(input logic [2:0] code);
    return code > 3'd4 ? 4 : code;
  endfunction

  // Current of a code at the bias that the pin sinks, NEVER for an unknown code
  function automatic real code_current(input logic [2:0] code);
    if ($isunknown(code)) return NEVER;
    return i_code[code_index(code)] * IBIAS / NOMINAL_BIAS;
  endfunction

  // BIAS
  // EN rising and any code change with EN high start a new wake-up, and Q is unknown until
  // it has passed. The loop looks at the inputs once before waiting, so that an EN already
  // high at time 0 counts as rising.
  initial begin : bias
    logic       enabled;
    logic [2:0] code;
    load_parameters();

    enabled = 1'b0;
    code = ICODE;
    forever begin
      if (EN === 1'b1 && (enabled !== 1'b1 || ICODE !== code)) begin
        awake_at = now() + t_wake;
        Q <= 'x;
      end
      if (EN === 1'b1 && enabled !== 1'b1)
        for (int c = 0; c < 16; c++) history[c] = WAKE;
      enabled = EN;
      code = ICODE;
      @(EN, ICODE);
    end
  end

  // READ REQUEST
  // A and RE are registered on CLK rising while EN is high. A clock edge while a read is
  // still in flight spoils it, because the one-shot's flop takes RE again and cuts or
  // stretches the pulse.
  event request;
  logic [3:0] request_row;

  always @(posedge CLK) begin
    if (EN === 1'b1) begin
      if (reading) spoiled = 1'b1;
      if (RE === 1'b1) begin
        request_row = A;
        -> request;
      end else if (RE !== 1'b0) begin
        Q <= 'x;
      end
    end
  end

  always @(PSEL) if (reading) spoiled = 1'b1;

  // READ
  always @(request) begin : read
    real width, flip, slowest, ohms;
    logic [15:0] word;
    logic valid;

    reading = 1'b1;
    spoiled = 1'b0;
    read_row = request_row;
    #(t_rp * SECOND);

    read_start = now();
    read_current = code_current(ICODE);
    read_code = $isunknown(ICODE) ? 0 : code_index(ICODE);
    valid = !$isunknown(read_row) && !$isunknown(PSEL) && read_current > 0.0
            && VDD - VSS >= SUPPLY_LOW && VDD - VSS <= SUPPLY_HIGH;
    width = $isunknown(PSEL) ? 0.0 : t_pulse[PSEL];
    for (int c = 0; c < 16; c++) read_history[c] = history[c];
    rp = 1'b1;
    #(width * SECOND);
    rp = 1'b0;

    // CAPTURE
    slowest = NEVER;
    word = '0;
    if (valid) begin
      for (int c = 0; c < 16; c++) begin
        ohms = cell_ohms(read_row, c);
        if (sensed(ohms, read_current, read_code, read_history[c], width)) begin
          word[c] = 1'b1;
          flip = crossing(ohms, read_current, read_code, read_history[c]) + t_sense[read_code];
          if (flip > slowest) slowest = flip;
        end
        history[c] = word[c] ? AFTER_ONE : AFTER_ZERO;
      end
    end
    access_time = slowest;
    Q <= valid && !spoiled && awake_at <= read_start ? word : 'x;
    reading = 1'b0;
  end

  // EN falling ends a read in flight and leaves Q unknown
  always @(negedge EN) begin
    if (reading) begin
      disable read;
      rp = 1'b0;
      reading = 1'b0;
      access_time = NEVER;
      Q <= 'x;
    end
  end
endmodule
