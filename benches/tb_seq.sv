`timescale 1ns / 1ps

module tb_seq;

  localparam realtime PERIOD = 50.0;  // 20 MHz
  localparam realtime FASTEST_PERIOD = 25.0;  // 40 MHz
  localparam int N_WAKE = 256;
  localparam int TIMEOUT = N_WAKE + 17 * 16 + 64;
  localparam real PROGRAMMED_OHM = 150.0;
  localparam real UNPROGRAMMED_OHM = 1e9;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        en, re, sdo, sdo_valid, done;
  logic [3:0]  a;
  logic [15:0] q;

  nouread_seq #(.N_WAKE(N_WAKE)) dut (
    .clk, .rst_n, .en, .re, .a, .q, .sdo, .sdo_valid, .done
  );

  // ICODE 2 is 14 uA, paired with PSEL 1
  nouread_model macro (
    .VDD(1.8), .VSS(0.0), .IBIAS(2e-6),
    .EN(en), .CLK(clk), .RE(re), .A(a),
    .ICODE(3'd2), .PSEL(2'd1),
    .Q(q)
  );

  always #(PERIOD / 2) clk = ~clk;

  logic [15:0] pattern [16];
  int          failures = 0;
  int          words_checked = 0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0t: %s", $realtime, message);
  endtask

  // READS ISSUED
  // Every read must come after the wake-up wait, one address at a time in order.
  int      reads = 0;
  int      cycles_since_en = 0;
  realtime last_read;

  always @(negedge clk) begin
    if (en === 1'b1) cycles_since_en++;
    if (re === 1'b1) begin
      if (cycles_since_en < N_WAKE)
        fail($sformatf("read %0d issued %0d cycles after en rose", reads, cycles_since_en));
      if (a !== 4'(reads))
        fail($sformatf("read %0d went to address %0d", reads, a));
      reads++;
    end
    // Icarus 13 gave $isunknown true here for known values once a word had failed.
    if ((^{en, re, sdo_valid, done}) === 1'bx)
      fail("a control output is unknown");
  end

  // SERIAL DECODER
  logic [15:0] word;
  int          bits = 0;

  always @(negedge clk) begin
    if (sdo_valid === 1'b1) begin
      word = {word[14:0], sdo};
      bits++;
      if (bits == 16) begin
        if (words_checked > 15) fail("more than 16 words shifted out");
        else if (word !== pattern[words_checked])
          fail($sformatf("word %0d is %b, stored %b", words_checked, word, pattern[words_checked]));
        words_checked++;
        bits = 0;
      end
    end else if (bits != 0) begin
      fail($sformatf("sdo_valid fell after %0d bits of word %0d", bits, words_checked));
      bits = 0;
    end
  end

  // CELL PATTERN
  // tests/cases/seq_pattern.txt holds states of the 16-bit Galois LFSR with taps 16'hB400,
  // seeded with 16'hACE1 and stepped 16 times before each word.
  string pattern_file;
  initial begin
    if (!$value$plusargs("pattern=%s", pattern_file)) $fatal(1, "no +pattern=FILE");
    for (int row = 0; row < 16; row++) pattern[row] = 'x;
    $readmemb(pattern_file, pattern);
    for (int row = 0; row < 16; row++)
      if ((^pattern[row]) === 1'bx) $fatal(1, "%s: word %0d not read", pattern_file, row);

    // A 1 is an unprogrammed cell
    for (int row = 0; row < 16; row++)
      for (int column = 0; column < 16; column++)
        macro.set_cell(row, column, pattern[row][column] ? UNPROGRAMMED_OHM : PROGRAMMED_OHM);
  end

  // WAKE-UP WAIT
  // N_WAKE must cover twice the model's wake time at the fastest clock
  int n_wake_least;
  initial begin
    #1;
    n_wake_least = $rtoi($ceil(2.0 * macro.t_wake * 1e9 / FASTEST_PERIOD));
    if (N_WAKE < n_wake_least)
      fail($sformatf("N_WAKE = %0d cycles, at least %0d needed for a wake time of %.3f us at 40 MHz",
                     N_WAKE, n_wake_least, macro.t_wake * 1e6));
  end

  // RESET AND WALK
  initial begin
    #1 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #(PERIOD / 4) rst_n = 1'b1;

    fork
      wait (done === 1'b1);
      repeat (TIMEOUT) @(posedge clk);
    join_any
    disable fork;
    repeat (4) @(posedge clk);

    if (done !== 1'b1) fail($sformatf("done not high after %0d cycles", TIMEOUT));
    if (en !== 1'b0) fail("en still high after done");
    if (sdo_valid !== 1'b0) fail("sdo_valid still high after done");
    if (reads != 16) fail($sformatf("%0d reads issued", reads));
    if (words_checked != 16) fail($sformatf("%0d words shifted out", words_checked));

    $display("failures = %0d", failures);
    $display("words_checked = %0d", words_checked);
    $display("n_wake = %0d", N_WAKE);
    $display("n_wake_least = %0d", n_wake_least);
    $finish;
  end

endmodule
