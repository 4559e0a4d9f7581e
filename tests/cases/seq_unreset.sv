// Sequencer stand-in whose address and done flop have no reset.
module nouread_seq #(
  parameter int N_WAKE = 256
) (
  input  logic        clk,
  input  logic        rst_n,
  output logic        en,
  output logic        re,
  output logic [3:0]  a,
  input  logic [15:0] q,
  output logic        sdo,
  output logic        sdo_valid,
  output logic        done
);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      en        <= 1'b0;
      re        <= 1'b0;
      sdo       <= 1'b0;
      sdo_valid <= 1'b0;
    end else begin
      en <= 1'b1;
    end

  always_ff @(posedge clk)
    if (done) a <= q[3:0];

endmodule
