// Reads one word of unprogrammed cells at one code and setting and prints the access time.
module tb_access;
  timeunit 1ns;
  timeprecision 1fs;

  localparam real PERIOD = 50.0;   // ns

  real         vdd;
  real         ibias;
  logic        en = 1'b0;
  logic        clk = 1'b0;
  logic        re = 1'b0;
  logic [3:0]  address = 4'd0;
  logic [2:0]  icode = 3'd0;
  logic [1:0]  psel = 2'd3;
  logic [15:0] q;

  nouread_model dut (
    .VDD(vdd), .VSS(0.0), .IBIAS(ibias), .EN(en), .CLK(clk), .RE(re), .A(address),
    .ICODE(icode), .PSEL(psel), .Q(q)
  );

  task automatic clock_edge();
    #(PERIOD / 2) clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
  endtask

  // BITLINE TRACE
  // Column 0 every 50 ps from RP rising in the timed read, in ns and V
  task automatic trace(input string path, input int pulse);
    int file;
    real start;
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "tb_access: cannot write %s", path);
    repeat (pulse) @(posedge dut.rp);
    start = $realtime;
    while (dut.rp) begin
      $fwrite(file, "%.3f %.6f\n", $realtime - start, dut.bitline(0));
      #0.05;
    end
    $fclose(file);
  endtask

  task automatic read(input logic [3:0] row, input logic [15:0] expected);
    address = row;
    re = 1'b1;
    clock_edge();
    re = 1'b0;
    clock_edge();
    if (q !== expected) $fatal(1, "tb_access: read %h from row %0d, expected %h", q, row, expected);
  endtask

  // With +after=zero row 1 holds programmed cells and is read right before row 0, and with
  // +after=one row 0 is read twice. The last read is timed.
  initial begin
    string path, last;
    int code, setting;
    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "tb_access: give +vdd=VOLTS");
    if (!$value$plusargs("ibias=%f", ibias)) $fatal(1, "tb_access: give +ibias=AMPS");
    if (!$value$plusargs("code=%d", code) || code < 0 || code > 7) $fatal(1, "tb_access: give +code=0..7");
    if (!$value$plusargs("setting=%d", setting) || setting < 0 || setting > 3)
      $fatal(1, "tb_access: give +setting=0..3");
    icode = code;
    psel = setting;
    if (!$value$plusargs("after=%s", last)) last = "";
    if (last != "" && last != "zero" && last != "one") $fatal(1, "tb_access: give +after=zero or +after=one");
    for (int c = 0; c < 16; c++) dut.set_cell(1, c, 170.0);
    if ($value$plusargs("bitline=%s", path))
      fork
        trace(path, last == "" ? 1 : 2);
      join_none

    // WAKE-UP
    #1 en = 1'b1;
    #(dut.t_wake * 1e9 + PERIOD);

    // READ
    if (last == "zero") read(4'd1, 16'h0000);
    if (last == "one") read(4'd0, 16'hffff);
    read(4'd0, 16'hffff);
    if (dut.access_time <= 0.0) $fatal(1, "tb_access: no access time");
    $display("model_access_ns = %.6f", dut.access_time * 1e9);
    $finish;
  end
endmodule
