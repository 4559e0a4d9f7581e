// Walks the model through its port rules and prints Q after each step.
module tb_model_rules;
  timeunit 1ns;
  timeprecision 1fs;

  localparam real PERIOD = 50.0;   // ns

  real         vdd = 1.8;
  real         ibias = 2.0e-6;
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

  task automatic read(input int row);
    address = row;
    re = 1'b1;
    clock_edge();
    re = 1'b0;
    clock_edge();
  endtask

  task automatic wake();
    #(dut.t_wake * 1e9 + PERIOD);
  endtask

  task automatic report(input string name);
    $display("%s = %h", name, q);
  endtask

  initial begin
    real below, above;
    if (!$value$plusargs("below=%f", below)) $fatal(1, "give +below=OHMS");
    if (!$value$plusargs("above=%f", above)) $fatal(1, "give +above=OHMS");

    // CELLS
    // Row 0 unprogrammed, row 1 a checkerboard, row 2 the lot pair in columns 0 and 1,
    // rows 3 and 4 just below and above the threshold, row 5 all programmed
    for (int c = 0; c < 16; c++) begin
      dut.set_cell(1, c, c % 2 ? 1.0e9 : 150.0);
      dut.set_cell(2, c, 150.0);
      dut.set_cell(3, c, below);
      dut.set_cell(4, c, above);
      dut.set_cell(5, c, 150.0);
    end
    dut.set_cell(2, 0, 20.0e3);
    dut.set_cell(2, 1, 300.0e3);
    #1 report("q_at_start");

    // WAKE-UP
    en = 1'b1;
    read(1);
    report("q_before_wake");
    wake();
    read(1);
    report("q_checkerboard");
    // The even columns read 0 last and the odd ones 1, so the word is as slow as a read after a 0
    read(0);
    report("q_unprogrammed");
    $display("access_ns = %.6f", dut.access_time * 1e9);
    read(0);
    $display("access_after_one_ns = %.6f", dut.access_time * 1e9);
    read(2);
    report("q_lot");

    // Each threshold row follows a row of programmed cells
    read(5);
    read(3);
    report("q_below");
    read(5);
    read(4);
    report("q_above");
    read(5);
    report("q_programmed");
    $display("access_programmed_ns = %.6f", dut.access_time * 1e9);

    // LATENCY
    address = 1;
    re = 1'b1;
    #(PERIOD / 2) clk = 1'b1;
    #1 report("q_after_edge");
    re = 1'b0;
    #(PERIOD / 2 - 1) clk = 1'b0;
    #(PERIOD / 2 - 1) report("q_before_next_edge");
    #1 clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;

    // CODE CHANGE WITH EN HIGH
    icode = 3'd1;
    #1 report("q_after_code_change");
    read(0);
    report("q_during_second_wake");
    wake();
    read(1);
    report("q_after_second_wake");

    // STANDBY
    en = 1'b0;
    read(0);
    report("q_standby");
    icode = 3'd0;
    #1 report("q_code_change_in_standby");
    en = 1'b1;
    #1 report("q_after_enable");
    wake();
    read(0);
    report("q_after_enable_wake");
    $display("access_after_wake_ns = %.6f", dut.access_time * 1e9);

    // EN FALLING DURING A READ
    address = 1;
    re = 1'b1;
    #(PERIOD / 2) clk = 1'b1;
    #1 re = 1'b0;
    #(dut.t_rp * 1e9 + 1.0) en = 1'b0;
    #1 report("q_interrupted");
    #(PERIOD / 2) clk = 1'b0;
    #(PERIOD) report("q_interrupted_later");
    en = 1'b1;
    wake();
    read(1);
    report("q_after_interrupt_wake");

    // PSEL CHANGE DURING A READ
    address = 0;
    re = 1'b1;
    #(PERIOD / 2) clk = 1'b1;
    #1 re = 1'b0;
    #(dut.t_rp * 1e9 + 1.0) psel = 2'd2;
    #(PERIOD / 2 - 1) clk = 1'b0;
    #(PERIOD / 2) report("q_setting_changed");
    psel = 2'd3;
    read(0);
    report("q_setting_restored");

    // SUPPLY AND BIAS
    vdd = 1.5;
    read(0);
    report("q_low_supply");
    vdd = 1.8;
    ibias = 0.0;
    read(0);
    report("q_no_bias");
    ibias = 2.0e-6;
    read(1);
    report("q_bias_back");
    $finish;
  end
endmodule
