// Finds the cell resistance at which a read turns from 0 to 1, for every code and pulse setting.
module tb_threshold;
  timeunit 1ns;
  timeprecision 1fs;

  localparam real PERIOD = 50.0;      // ns
  localparam real LOW = 1.0e3;        // ohm, reads 0 at every code
  localparam real HIGH = 1.0e7;       // ohm, reads 1 at every code and setting
  localparam int STEPS = 40;

  real         vdd;
  real         ibias;
  logic        en = 1'b0;
  logic        clk = 1'b0;
  logic        re = 1'b0;
  logic [2:0]  icode = 3'd0;
  logic [1:0]  psel = 2'd0;
  logic [15:0] q;

  nouread_model dut (
    .VDD(vdd), .VSS(0.0), .IBIAS(ibias), .EN(en), .CLK(clk), .RE(re), .A(4'd0),
    .ICODE(icode), .PSEL(psel), .Q(q)
  );

  task automatic clock_edge();
    #(PERIOD / 2) clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
  endtask

  // Reads row 0 with every cell at the given resistance and returns its word. Each read is
  // the first after EN rises, as in the transistor sweep, since the step of a read depends
  // on the column's last one.
  task automatic read_at(input real ohms, output logic [15:0] word);
    for (int c = 0; c < 16; c++) dut.set_cell(0, c, ohms);
    en = 1'b0;
    #PERIOD en = 1'b1;
    #(dut.t_wake * 1e9 + PERIOD);
    re = 1'b1;
    clock_edge();
    re = 1'b0;
    clock_edge();
    word = q;
  endtask

  // The code changes only while EN is low, and the bias wakes again after it
  task automatic select_code(input int code);
    en = 1'b0;
    #PERIOD icode = code;
    #PERIOD en = 1'b1;
    #(dut.t_wake * 1e9 + PERIOD);
  endtask

  initial begin
    real low, high, middle;
    logic [15:0] word;
    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "tb_threshold: give +vdd=VOLTS");
    if (!$value$plusargs("ibias=%f", ibias)) $fatal(1, "tb_threshold: give +ibias=AMPS");
    #1;

    for (int code = 0; code < 5; code++) begin
      select_code(code);
      for (int setting = 0; setting < 4; setting++) begin
        psel = setting;
        read_at(LOW, word);
        if (word !== 16'h0000) $fatal(1, "tb_threshold: %0.0f ohm read %h", LOW, word);
        read_at(HIGH, word);
        if (word !== 16'hffff) $fatal(1, "tb_threshold: %0.0f ohm read %h", HIGH, word);

        // BISECTION
        // On a log scale, since the threshold is anywhere from kohms to Mohms
        low = LOW;
        high = HIGH;
        for (int step = 0; step < STEPS; step++) begin
          middle = $sqrt(low * high);
          read_at(middle, word);
          if (word === 16'hffff) high = middle;
          else if (word === 16'h0000) low = middle;
          else $fatal(1, "tb_threshold: %0.1f ohm read %h", middle, word);
        end
        $display("threshold code %0d setting %0d = %.6g ohm", 10 + 2 * code, setting, high);
      end
    end
    $finish;
  end
endmodule
