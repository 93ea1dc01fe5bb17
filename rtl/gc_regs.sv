// gc_regs: the register file (doc/registers.md). A synchronous write port and a combinational read
// port in the REF domain. STATUS.LOL is sticky (set by a loss of lock, cleared by writing one to it);
// it is status only: nothing in the sequencer reads it.
module gc_regs
  import gc_pkg::*;
(
  input  logic                clk,
  input  logic                rst_n,
  input  logic                we,
  input  logic [2:0]          addr,
  input  logic [15:0]         wdata,
  output logic [15:0]         rdata,
  // control
  output logic                en,
  output logic                hold,
  output logic                preset,
  output logic [3:0]          preset_band,
  output logic                restart,      // one cycle
  // status
  input  state_t              state,
  input  logic [1:0]          tries,
  input  logic                lol,          // one-cycle loss-of-lock event
  input  logic [3:0]          band,
  input  logic [TRIM_BITS-1:0] trim,
  input  logic                trim_invalid,
  input  logic                freq_ok,
  input  logic                freq_valid,
  input  logic                duty_ok,
  input  logic                duty_done,
  input  logic                duty_valid,
  input  logic [DCM_BITS:0]   duty_sum,
  input  logic [CNT_BITS-1:0] freq_count
);
  localparam logic [2:0] A_CTRL = 3'd0, A_STATUS = 3'd1, A_BAND = 3'd2, A_TRIM = 3'd3,
                         A_SELFTEST = 3'd4, A_DUTY = 3'd5, A_FREQ = 3'd6;

  logic lol_sticky;
  logic unused_wdata;
  assign unused_wdata = ^{wdata[15:8], wdata[6:4]};   // bits with no field

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en          <= 1'b1;      // the IP calibrates from reset without a register access
      hold        <= 1'b0;
      preset      <= 1'b0;
      preset_band <= 4'd8;
      restart     <= 1'b0;
      lol_sticky  <= 1'b0;
    end else begin
      restart <= 1'b0;
      if (we && addr == A_CTRL) begin
        en      <= wdata[0];
        hold    <= wdata[1];
        preset  <= wdata[2];
        restart <= wdata[3];
      end
      if (we && addr == A_BAND) preset_band <= wdata[3:0];
      // set wins over a clear written in the same cycle
      if (lol)                                        lol_sticky <= 1'b1;
      else if (we && addr == A_STATUS && wdata[7])    lol_sticky <= 1'b0;
    end
  end

  logic locked, ready, error;
  assign locked = (state == S_LOCKED) || (state == S_TRIM) || (state == S_READY);
  assign ready  = (state == S_READY);
  assign error  = (state == S_ERROR);

  always_comb begin
    case (addr)
      A_CTRL:     rdata = {12'd0, 1'b0, preset, hold, en};
      A_STATUS:   rdata = {5'd0, trim_invalid, tries, lol_sticky, error, ready, locked, state};
      A_BAND:     rdata = {4'd0, band, 4'd0, preset_band};
      A_TRIM:     rdata = {11'd0, trim};
      A_SELFTEST: rdata = {11'd0, duty_done, duty_valid, freq_valid, duty_ok, freq_ok};
      A_DUTY:     rdata = {7'd0, duty_valid, duty_sum};
      A_FREQ:     rdata = {6'd0, freq_count};
      default:    rdata = 16'd0;
    endcase
  end
endmodule
