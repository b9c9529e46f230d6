// Register block
`timescale 1ps/1fs

module pll_regs (
  input  logic        clk,
  input  logic        rst_n,

  // register port
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [3:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,
  output logic        pslverr,

  // control fields
  output logic        enable,
  output logic        restart,
  output logic        band_manual,
  output logic        trim_manual,
  output logic        trim_enable,
  output logic        gain_manual,
  output logic [2:0]  swallow,
  output logic [6:0]  band_override,
  output logic [8:0]  trim_override,
  output logic [5:0]  lock_count,
  output logic [3:0]  miss_limit,
  output logic [3:0]  gain_override,

  // values in use and status
  input  logic [6:0]  band_in_use,
  input  logic [8:0]  trim_in_use,
  input  logic [3:0]  gain_in_use,
  input  logic        lock,
  input  logic        cal_done,
  input  logic        trim_done,
  input  logic        lol_set,
  input  logic        err_band_set,
  input  logic        err_trim_set,
  input  logic        err_ref_set,
  output logic [7:0]  status,
  output logic        err
);

  localparam logic [3:0] CTRL = 4'h0;
  localparam logic [3:0] DIV = 4'h1;
  localparam logic [3:0] BAND = 4'h2;
  localparam logic [3:0] TRIM = 4'h3;
  localparam logic [3:0] STATUS = 4'h4;
  localparam logic [3:0] LOCKCFG = 4'h5;
  localparam logic [3:0] GAIN = 4'h6;

  // Only S of 0 to 4 gives N = 14 to 18.
  localparam logic [2:0] SWALLOW_MAX = 3'd4;

  logic write;
  logic refused;
  logic lol;
  logic err_band;
  logic err_trim;
  logic err_ref;
  logic err_div;
  logic [4:0] clear;

  assign write = psel && penable && pwrite;
  assign refused = paddr == DIV && pwdata[2:0] > SWALLOW_MAX;
  assign pready = psel && penable;
  assign pslverr = write && refused;

  assign status = {err_div, trim_done, cal_done, err_ref, err_trim, err_band, lol, lock};
  assign err = err_band || err_trim || err_ref || err_div;

  // take writes
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable <= 1'b1;
      restart <= 1'b0;
      band_manual <= 1'b0;
      trim_manual <= 1'b0;
      trim_enable <= 1'b1;
      gain_manual <= 1'b0;
      swallow <= 3'd2;
      band_override <= '0;
      trim_override <= '0;
      lock_count <= 6'd32;
      miss_limit <= 4'd4;
      gain_override <= 4'd8;
    end else begin
      restart <= 1'b0;
      if (write)
        case (paddr)
          CTRL: begin
            enable <= pwdata[0];
            restart <= pwdata[1];
            band_manual <= pwdata[2];
            trim_manual <= pwdata[3];
            trim_enable <= pwdata[4];
            gain_manual <= pwdata[5];
          end
          DIV:
            if (!refused) begin
              swallow <= pwdata[2:0];
              restart <= 1'b1;
            end
          BAND:
            band_override <= pwdata[6:0];
          TRIM:
            trim_override <= pwdata[8:0];
          LOCKCFG: begin
            lock_count <= pwdata[5:0];
            miss_limit <= pwdata[11:8];
          end
          GAIN:
            gain_override <= pwdata[3:0];
          default: ;
        endcase
    end

  // hold sticky flags, where a new event wins over a clearing write
  assign clear = write && paddr == STATUS ? {pwdata[7], pwdata[4:1]} : 5'd0;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      lol <= 1'b0;
      err_band <= 1'b0;
      err_trim <= 1'b0;
      err_ref <= 1'b0;
      err_div <= 1'b0;
    end else begin
      lol <= lol_set || (lol && !clear[0]);
      err_band <= err_band_set || (err_band && !clear[1]);
      err_trim <= err_trim_set || (err_trim && !clear[2]);
      err_ref <= err_ref_set || (err_ref && !clear[3]);
      err_div <= (write && refused) || (err_div && !clear[4]);
    end

  // select the read data
  always_comb begin
    prdata = '0;
    if (psel)
      case (paddr)
        CTRL: prdata = {10'd0, gain_manual, trim_enable, trim_manual, band_manual, 1'b0, enable};
        DIV: prdata = {13'd0, swallow};
        BAND: prdata = {9'd0, band_in_use};
        TRIM: prdata = {7'd0, trim_in_use};
        STATUS: prdata = {8'd0, status};
        LOCKCFG: prdata = {4'd0, miss_limit, 2'd0, lock_count};
        GAIN: prdata = {12'd0, gain_in_use};
        default: prdata = '0;
      endcase
  end

endmodule
