// Reads a random pattern of programmed and unprogrammed cells at every code and counts wrong bits.
module tb_pattern;
  timeunit 1ns;
  timeprecision 1fs;

  localparam real PERIOD = 50.0;   // ns
  localparam int SEED = 1;

  real         vdd;
  real         ibias;
  logic        en = 1'b0;
  logic        clk = 1'b0;
  logic        re = 1'b0;
  logic [3:0]  address = 4'd0;
  logic [2:0]  icode = 3'd0;
  logic [1:0]  psel = 2'd0;
  logic [15:0] q;
  logic [15:0] pattern [0:15];   // 1 for an unprogrammed cell

  nouread_model dut (
    .VDD(vdd), .VSS(0.0), .IBIAS(ibias), .EN(en), .CLK(clk), .RE(re), .A(address),
    .ICODE(icode), .PSEL(psel), .Q(q)
  );

  task automatic clock_edge();
    #(PERIOD / 2) clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
  endtask

  int seed = SEED;

  function automatic real uniform();
    return ($random(seed) & 32'h7fffffff) / 2147483648.0;
  endfunction

  initial begin
    int wrong;
    real ohms;
    real least_programmed, most_programmed, least_open;
    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "tb_pattern: give +vdd=VOLTS");
    if (!$value$plusargs("ibias=%f", ibias)) $fatal(1, "tb_pattern: give +ibias=AMPS");

    // PATTERN
    // Programmed cells from 130 to 170 ohm, unprogrammed cells from 100 Mohm to 10 Gohm
    least_programmed = 1e30;
    most_programmed = 0.0;
    least_open = 1e30;
    for (int row = 0; row < 16; row++)
      for (int column = 0; column < 16; column++) begin
        pattern[row][column] = uniform() < 0.5;
        if (pattern[row][column]) begin
          ohms = 1.0e8 * 10.0 ** (2.0 * uniform());
          if (ohms < least_open) least_open = ohms;
        end else begin
          ohms = 130.0 + 40.0 * uniform();
          if (ohms < least_programmed) least_programmed = ohms;
          if (ohms > most_programmed) most_programmed = ohms;
        end
        dut.set_cell(row, column, ohms);
      end
    $display("pattern ones = %0d", count_ones());
    $display("pattern programmed = %.1f to %.1f ohm, unprogrammed from %.4g ohm",
             least_programmed, most_programmed, least_open);

    // READS
    // Each code at its paired setting, the code changed only with EN low
    for (int code = 0; code < 5; code++) begin
      en = 1'b0;
      #PERIOD icode = code;
      psel = code == 0 ? 2'd3 : code == 1 ? 2'd2 : code == 2 ? 2'd1 : 2'd0;
      #PERIOD en = 1'b1;
      #(dut.t_wake * 1e9 + PERIOD);
      wrong = 0;
      for (int row = 0; row < 16; row++) begin
        address = row;
        re = 1'b1;
        clock_edge();
        re = 1'b0;
        clock_edge();
        for (int column = 0; column < 16; column++)
          if (q[column] !== pattern[row][column]) wrong++;
      end
      $display("pattern code %0d setting %0d: %0d wrong bits of 256", 10 + 2 * code, psel, wrong);
    end
    $finish;
  end

  function automatic int count_ones();
    int ones = 0;
    for (int row = 0; row < 16; row++) ones += $countones(pattern[row]);
    return ones;
  endfunction
endmodule
