// Loop bench: gc_logic in the settling run
module gc_logic_cosim
  import gc_pkg::*;
#(
  parameter int PRESET_BAND = 8
) (
  // {REF, RST_N, INWIN}: d_cosim takes its nodes MSB first
  input  logic [2:0]  in,
  // {INJ_EN, CP_EN, FORCE, RSTB, STATUS.LOCK, STATUS.STATE[3:0], BAND[3:0]}
  output logic [12:0] out
);
  logic        clk, rst_n, inwin;
  assign {clk, rst_n, inwin} = in;

  // Write BAND.PRESET, then CTRL (EN, BAND_PRESET), once the logic's reset synchroniser has let go;
  // BIAS lasts BIAS_SETTLE cycles, so both writes land long before the band search starts.
  localparam int WRITE_AT = 4;
  logic [2:0]  step;
  logic        we;
  logic [2:0]  addr;
  logic [15:0] wdata, rdata;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) step <= '0;
    else if (step != 3'(WRITE_AT + 2)) step <= step + 1'b1;
  end

  always_comb begin
    we    = 1'b0;
    addr  = 3'd1;
    wdata = '0;
    if (step == 3'(WRITE_AT)) begin
      we    = 1'b1;
      addr  = 3'd2;
      wdata = 16'(PRESET_BAND);
    end else if (step == 3'(WRITE_AT + 1)) begin
      we    = 1'b1;
      addr  = 3'd0;
      wdata = 16'b0101;
    end
  end

  logic [3:0]           band;
  logic [TRIM_BITS-1:0] trim;
  logic                 inj_en, cp_en, force_o, rstb;
  logic                 dcm_sample, dcm_swap, dcm_cmpck;
  logic [DCM_BITS-1:0]  dcm_d;

  // DIV and the monitor's comparator stay low: the band is preset and the run ends before the self-test
  gc_logic u_logic (
    .clk, .rst_n,
    .reg_we(we), .reg_addr(addr), .reg_wdata(wdata), .reg_rdata(rdata),
    .div(1'b0), .inwin, .cmp(1'b0),
    .band, .trim, .inj_en, .cp_en, .force_o, .rstb,
    .dcm_sample, .dcm_d, .dcm_swap, .dcm_cmpck
  );

  // STATUS is read back except in the two write cycles
  logic [4:0] status;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)        status <= '0;
    else if (addr == 3'd1) status <= rdata[4:0];
  end

  assign out = {inj_en, cp_en, force_o, rstb, status, band};

  logic unused;
  assign unused = ^{trim, dcm_sample, dcm_swap, dcm_cmpck, dcm_d, rdata[15:5]};
endmodule
