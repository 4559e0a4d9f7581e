module tb_reset;
  initial $fatal(1, "stopped on purpose");
endmodule
