// Start-up sequencer that wakes nouread, reads its 16 words in order and shifts them out serially.
module nouread_seq #(
  parameter int N_WAKE = 256  // cycles from en rising to the first read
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

  localparam int WAKE_BITS = $clog2(N_WAKE + 1);

  // The next read is launched at phase 13, so that the macro registers it at phase 14
  // and its word is taken at phase 15, just as the previous word has been shifted out.
  localparam logic [3:0] PHASE_LAUNCH = 4'd13;
  localparam logic [3:0] PHASE_LOAD = 4'd15;

  typedef enum logic [1:0] {
    WAKE,
    WALK,
    FINISHED
  } state_t;

  state_t               state;
  logic [WAKE_BITS-1:0] wake_count;
  logic [3:0]           phase;
  logic [4:0]           words;   // words loaded into the shift register
  logic [15:0]          shift;

  assign sdo = shift[15];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= WAKE;
      wake_count <= '0;
      phase      <= '0;
      words      <= '0;
      shift      <= '0;
      en         <= 1'b0;
      re         <= 1'b0;
      a          <= '0;
      sdo_valid  <= 1'b0;
      done       <= 1'b0;
    end else begin
      case (state)
        // WAKE-UP WAIT
        WAKE: begin
          en <= 1'b1;
          if (wake_count == WAKE_BITS'(N_WAKE)) begin
            state <= WALK;
            phase <= PHASE_LAUNCH;
          end else begin
            wake_count <= wake_count + 1'b1;
          end
        end

        // READ AND SHIFT
        WALK: begin
          phase <= phase + 1'b1;
          re    <= 1'b0;

          if (phase == PHASE_LAUNCH && words != 5'd16) begin
            re <= 1'b1;
            a  <= words[3:0];
          end

          if (phase == PHASE_LOAD) begin
            if (words == 5'd16) begin
              state     <= FINISHED;
              en        <= 1'b0;
              sdo_valid <= 1'b0;
              done      <= 1'b1;
              shift     <= '0;
            end else begin
              shift     <= q;
              sdo_valid <= 1'b1;
              words     <= words + 1'b1;
            end
          end else begin
            shift <= {shift[14:0], 1'b0};
          end
        end

        // ALL WORDS OUT
        default: ;
      endcase
    end
  end

endmodule
