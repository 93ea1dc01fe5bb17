// gc_selftest: FREQ_OK when the count of DIV over W_ST REF cycles is within FREQ_TOL of W_ST (in lock
// DIV = fref, so the count equals the window length, D5); DUTY_OK when a valid duty read lies within
// 50 +- 3 % (|cA + cB - DUTY_MID2| <= DUTY_TOL2). Each result and its DONE are held until CLEAR.
module gc_selftest
  import gc_pkg::*;
(
  input  logic                clk,
  input  logic                rst_n,
  input  logic                clear,
  input  logic                freq_done,
  input  logic [CNT_BITS-1:0] freq_count,
  input  logic                duty_done,
  input  logic [DCM_BITS:0]   duty_sum,
  input  logic                duty_valid,
  output logic                freq_ok,
  output logic                freq_valid,
  output logic [CNT_BITS-1:0] freq_q,
  output logic                duty_ok,
  output logic                duty_done_q,  // a duty read finished (valid or not)
  output logic                duty_valid_q,
  output logic [DCM_BITS:0]   duty_q
);
  localparam logic [CNT_BITS-1:0] LO = CNT_BITS'(W_ST - FREQ_TOL);
  localparam logic [CNT_BITS-1:0] HI = CNT_BITS'(W_ST + FREQ_TOL);
  localparam logic [DCM_BITS:0]   DLO = (DCM_BITS + 1)'(DUTY_MID2 - DUTY_TOL2);
  localparam logic [DCM_BITS:0]   DHI = (DCM_BITS + 1)'(DUTY_MID2 + DUTY_TOL2);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      freq_ok      <= 1'b0;
      freq_valid   <= 1'b0;
      freq_q       <= '0;
      duty_ok      <= 1'b0;
      duty_done_q  <= 1'b0;
      duty_valid_q <= 1'b0;
      duty_q       <= '0;
    end else if (clear) begin
      freq_ok      <= 1'b0;
      freq_valid   <= 1'b0;
      duty_ok      <= 1'b0;
      duty_done_q  <= 1'b0;
      duty_valid_q <= 1'b0;
    end else begin
      if (freq_done) begin
        freq_q     <= freq_count;
        freq_valid <= 1'b1;
        freq_ok    <= (freq_count >= LO) && (freq_count <= HI);
      end
      if (duty_done) begin
        duty_q       <= duty_sum;
        duty_done_q  <= 1'b1;
        duty_valid_q <= duty_valid;
        duty_ok      <= duty_valid && (duty_sum >= DLO) && (duty_sum <= DHI);
      end
    end
  end
endmodule
