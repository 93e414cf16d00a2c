module fbdiv_counter #(
  parameter int Width = 10
) (
  input  logic             fbdiv,
  input  logic             ref_clk,
  input  logic             rst_n,
  input  logic             por_n,
  output logic [Width-1:0] count
);

  logic             fb_rst_n;
  logic [Width-1:0] binary;
  logic [Width-1:0] binary_next;
  logic [Width-1:0] gray;
  logic [Width-1:0] gray_meta;
  logic [Width-1:0] gray_sync;

  // fbdiv domain
  // The count crosses into the reference domain in Gray code, so a sample taken while it changes
  // is off by at most one.
  reset_sync u_fb_reset (
    .clk   (fbdiv),
    .arst_n(rst_n),
    .srst_n(fb_rst_n)
  );

  assign binary_next = binary + 1'b1;

  always_ff @(posedge fbdiv or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end
  end

  // reference domain
  always_ff @(posedge ref_clk or negedge por_n) begin
    if (!por_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
    end
  end

  always_comb begin
    count[Width-1] = gray_sync[Width-1];
    for (int i = Width - 2; i >= 0; i--) count[i] = count[i+1] ^ gray_sync[i];
  end

endmodule
