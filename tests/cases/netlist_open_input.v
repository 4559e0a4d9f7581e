module small (clk, rst_n, d, q, flag, zero, count);
  input clk;
  input rst_n;
  input [1:0] d;
  output q;
  output flag;
  output zero;
  output [1:0] count;
  wire \state[0] ;
  wire _1_;
  wire _2_;
  wire alias;
  sky130_fd_sc_hd__dfrtp_1 _10_ (.CLK(clk),
    .D(_1_),
    .RESET_B(rst_n),
    .Q(\state[0] ));
  sky130_fd_sc_hd__nand2_1 _11_ (.A(d[0]), .Y(_1_));
  sky130_fd_sc_hd__inv_1 _12_ (.A(alias), .Y(q));
  sky130_fd_sc_hd__dfxbp_1 _13_ (.CLK(clk), .D(1'b1), .Q(flag), .Q_N());
  sky130_fd_sc_hd__conb_1 _14_ (.HI(_2_), .LO());
  sky130_fd_sc_hd__and2_1 _15_ (.A(_2_), .B(\state[0] ), .X(count[1]));
  sky130_fd_sc_hd__fill_1 FILLER_0_1 ();
  sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_2 ();
  sky130_fd_sc_hd__decap_3 FILLER_0_2 ();
  assign alias = \state[0] ;
  assign { zero, count[0] } = 2'b01;
endmodule
