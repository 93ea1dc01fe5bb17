// gc_qtrim: the doubler's duty trim (D10). From the present code it reads the duty (cA + cB) and walks
// TRIM one step at a time against the sign of (read - 50 %) until the sign changes, then keeps the
// code of the two last reads whose read is nearer 50 % (so a walk cannot land a whole step off).
// At an end code (0 or 31) it stops there. An invalid read (an end code in either comparator order,
// D4) stops the walk: the code with the best valid read so far is kept (the start code if none) and
// INVALID is set. A higher code raises the duty (gc_pkg).
module gc_qtrim
  import gc_pkg::*;
(
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 clear,       // abandon (sequencer left TRIM)
  input  logic                 start,
  // duty reads (gc_dcm_read)
  output logic                 rd_start,
  input  logic                 rd_done,
  input  logic [DCM_BITS:0]    rd_sum,
  input  logic                 rd_valid,
  output logic [TRIM_BITS-1:0] trim,
  output logic                 done,        // one cycle
  output logic                 invalid,
  output logic [DCM_BITS:0]    best_sum,    // the kept code's read
  output logic                 best_valid
);
  localparam logic [TRIM_BITS-1:0] TMAX = '1;
  localparam logic [DCM_BITS:0]    MID  = (DCM_BITS + 1)'(DUTY_MID2);
  localparam int DBITS = $clog2(TRIM_DWELL + 1);

  typedef enum logic [1:0] {Q_IDLE, Q_READ, Q_DWELL} qstate_t;
  qstate_t               qst;
  logic [DBITS-1:0]      t;
  logic                  first, dir_up;
  logic [TRIM_BITS-1:0]  prev_code;
  logic [DCM_BITS:0]     prev_dev;       // |read - 50 %| of prev_code
  logic [DCM_BITS:0]     dev;
  logic                  high;           // read above 50 %

  assign high = (rd_sum > MID);
  assign dev  = high ? (rd_sum - MID) : (MID - rd_sum);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      qst        <= Q_IDLE;
      t          <= '0;
      first      <= 1'b0;
      dir_up     <= 1'b0;
      prev_code  <= '0;
      prev_dev   <= '0;
      trim       <= TRIM_BITS'(TRIM_MID);
      rd_start   <= 1'b0;
      done       <= 1'b0;
      invalid    <= 1'b0;
      best_sum   <= '0;
      best_valid <= 1'b0;
    end else begin
      rd_start <= 1'b0;
      done     <= 1'b0;
      if (clear) begin
        qst <= Q_IDLE;
      end else begin
        case (qst)
          Q_IDLE: if (start) begin
            first      <= 1'b1;
            invalid    <= 1'b0;
            best_valid <= 1'b0;
            rd_start   <= 1'b1;
            qst        <= Q_READ;
          end
          Q_READ: if (rd_done) begin
            if (!rd_valid) begin
              // keep the last valid code (prev) if there was one, else the code in place
              if (!first) trim <= prev_code;
              invalid <= 1'b1;
              done    <= 1'b1;
              qst     <= Q_IDLE;
            end else if (first) begin
              first      <= 1'b0;
              best_sum   <= rd_sum;
              best_valid <= 1'b1;
              if (rd_sum == MID || (high && trim == '0) || (!high && trim == TMAX)) begin
                done <= 1'b1;                          // at 50 %, or saturated at an end code
                qst  <= Q_IDLE;
              end else begin
                dir_up    <= !high;
                prev_code <= trim;
                prev_dev  <= dev;
                trim      <= high ? trim - 1'b1 : trim + 1'b1;
                t         <= '0;
                qst       <= Q_DWELL;
              end
            end else if (rd_sum == MID || high == dir_up) begin
              // the sign changed (or 50 % exactly): keep the nearer of the two codes
              if (prev_dev < dev) begin
                trim     <= prev_code;
                best_sum <= dir_up ? MID - prev_dev : MID + prev_dev;
              end else begin
                best_sum <= rd_sum;
              end
              best_valid <= 1'b1;
              done       <= 1'b1;
              qst        <= Q_IDLE;
            end else if ((dir_up && trim == TMAX) || (!dir_up && trim == '0)) begin
              best_sum   <= rd_sum;                    // saturated at an end code
              best_valid <= 1'b1;
              done       <= 1'b1;
              qst        <= Q_IDLE;
            end else begin
              prev_code <= trim;
              prev_dev  <= dev;
              best_sum  <= rd_sum;
              trim      <= dir_up ? trim + 1'b1 : trim - 1'b1;
              t         <= '0;
              qst       <= Q_DWELL;
            end
          end
          Q_DWELL: begin
            if (t == DBITS'(TRIM_DWELL - 1)) begin
              rd_start <= 1'b1;
              qst      <= Q_READ;
            end else begin
              t <= t + 1'b1;
            end
          end
          default: qst <= Q_IDLE;
        endcase
      end
    end
  end
endmodule
