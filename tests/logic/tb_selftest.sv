// Test wrapper (logic bench only): gc_freq_count with the self-test window W_ST, feeding gc_selftest.
module tb_selftest
  import gc_pkg::*;
(
  input  logic                clk,
  input  logic                rst_n,
  input  logic                start,
  input  logic                div,
  output logic                freq_ok,
  output logic                freq_valid,
  output logic [CNT_BITS-1:0] count
);
  logic done, busy, duty_ok, duty_done_q, duty_valid_q;
  logic [CNT_BITS-1:0] value;
  logic [DCM_BITS:0] duty_q;
  gc_freq_count u_cnt (.clk, .rst_n, .abort(1'b0), .start, .len(CNT_BITS'(W_ST)), .div, .busy, .done, .count(value));
  gc_selftest u_st (.clk, .rst_n, .clear(start), .freq_done(done), .freq_count(value),
                    .duty_done(1'b0), .duty_sum('0), .duty_valid(1'b0),
                    .freq_ok, .freq_valid, .freq_q(count), .duty_ok, .duty_done_q, .duty_valid_q, .duty_q);
endmodule
