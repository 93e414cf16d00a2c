module registers (
  input  logic              clk,
  input  logic              por_n,
  input  logic              wr_en,
  input  logic [3:0]        wr_addr,
  input  logic [7:0]        wr_data,
  input  logic [3:0]        rd_addr,
  input  logic              lock,
  input  logic              lol_set,
  input  logic              cal_fail,
  input  logic              search_done,
  input  logic [4:0]        band,
  input  logic signed [6:0] trim,
  input  logic [2:0]        gain,
  input  logic [7:0]        last_count,
  output logic              start,
  output logic              auto_relock,
  output logic              manual_band,
  output logic              manual_trim,
  output logic              background_trim,
  output logic [4:0]        n_shadow,
  output logic              n_written,
  output logic [4:0]        band_set,
  output logic signed [6:0] trim_set,
  output logic              lol,
  output logic [7:0]        rd_data
);

  localparam logic [3:0] Control    = 4'd0;
  localparam logic [3:0] Divider    = 4'd1;
  localparam logic [3:0] BandSet    = 4'd2;
  localparam logic [3:0] TrimSet    = 4'd3;
  localparam logic [3:0] Status     = 4'd4;
  localparam logic [3:0] BandFound  = 4'd5;
  localparam logic [3:0] TrimCode   = 4'd6;
  localparam logic [3:0] GainCode   = 4'd7;
  localparam logic [3:0] LastCount  = 4'd8;

  logic error;
  logic n_valid;
  logic n_refused;
  logic lol_clear;
  logic error_clear;

  assign n_valid     = wr_data >= 8'd10 && wr_data <= 8'd20;
  assign n_refused   = wr_en && wr_addr == Divider && !n_valid;
  assign lol_clear   = wr_en && wr_addr == Status && wr_data[1];
  assign error_clear = wr_en && wr_addr == Status && wr_data[4];

  // writes
  always_ff @(posedge clk or negedge por_n) begin
    if (!por_n) begin
      start           <= 1'b0;
      auto_relock     <= 1'b1;
      manual_band     <= 1'b0;
      manual_trim     <= 1'b0;
      background_trim <= 1'b1;
      n_shadow        <= 5'd20;
      n_written       <= 1'b0;
      band_set        <= '0;
      trim_set        <= '0;
    end else begin
      start     <= wr_en && wr_addr == Control && wr_data[0];
      n_written <= wr_en && wr_addr == Divider && n_valid;
      if (wr_en) begin
        unique case (wr_addr)
          Control: begin
            auto_relock     <= wr_data[1];
            manual_band     <= wr_data[2];
            manual_trim     <= wr_data[3];
            background_trim <= wr_data[4];
          end
          Divider: if (n_valid) n_shadow <= wr_data[4:0];
          BandSet: band_set <= wr_data[4:0];
          TrimSet: trim_set <= wr_data[6:0];
          default: ;
        endcase
      end
    end
  end

  // sticky status: a new event in the cycle of a clear wins
  always_ff @(posedge clk or negedge por_n) begin
    if (!por_n) begin
      lol   <= 1'b0;
      error <= 1'b0;
    end else begin
      if (lol_set) lol <= 1'b1;
      else if (lol_clear) lol <= 1'b0;
      if (n_refused) error <= 1'b1;
      else if (error_clear) error <= 1'b0;
    end
  end

  // reads
  always_ff @(posedge clk or negedge por_n) begin
    if (!por_n) begin
      rd_data <= '0;
    end else begin
      unique case (rd_addr)
        Control:   rd_data <= {3'b000, background_trim, manual_trim, manual_band, auto_relock, 1'b0};
        Divider:   rd_data <= {3'b000, n_shadow};
        BandSet:   rd_data <= {3'b000, band_set};
        TrimSet:   rd_data <= {trim_set[6], trim_set};
        Status:    rd_data <= {3'b000, error, search_done, cal_fail, lol, lock};
        BandFound: rd_data <= {3'b000, band};
        TrimCode:  rd_data <= {trim[6], trim};
        GainCode:  rd_data <= {5'b00000, gain};
        LastCount: rd_data <= last_count;
        default:   rd_data <= '0;
      endcase
    end
  end

endmodule
