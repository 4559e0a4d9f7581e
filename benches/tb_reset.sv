`timescale 1ns / 1ps

module tb_reset;

  localparam realtime PERIOD = 50.0;
  localparam int N_WAKE = 256;
  localparam int CYCLES = N_WAKE + 64;  // past en rising and into the first words
  localparam int OUTPUT_BITS = 9;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [15:0] q = 'x;
  logic        en, re, sdo, sdo_valid, done;
  logic [3:0]  a;

  nouread_seq #(.N_WAKE(N_WAKE)) dut (
    .clk, .rst_n, .en, .re, .a, .q, .sdo, .sdo_valid, .done
  );

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown = '0;
  int                     checks = 0;
  bit                     en_seen = 1'b0;

  assign outputs = {en, re, a, sdo, sdo_valid, done};

  task automatic check();
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
    if (en === 1'b1) en_seen = 1'b1;
    checks++;
  endtask

  // MACRO WORD
  // Q is unknown while the macro wakes, and holds a word once the first read is launched.
  always @(posedge clk)
    if (re === 1'b1) q <= 16'ha5c3;

  initial begin
    // RESET WITHOUT A CLOCK
    // rst_n starts unknown, so that asserting it is an edge for the flops.
    #1 rst_n = 1'b0;
    #(PERIOD / 4) check();

    // RESET WITH THE CLOCK RUNNING
    repeat (4) begin
      #(PERIOD / 4) clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
      #(PERIOD / 4) check();
    end

    // RELEASE
    rst_n = 1'b1;
    repeat (CYCLES) begin
      #(PERIOD / 4) clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
      #(PERIOD / 4) check();
    end

    if (!en_seen) $fatal(1, "en never rose in %0d cycles", CYCLES);
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (unknown[i]) $display("unknown output bit %0d of {en, re, a, sdo, sdo_valid, done}", OUTPUT_BITS - 1 - i);
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
