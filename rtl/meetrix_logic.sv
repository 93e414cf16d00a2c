module meetrix_logic (
  // ref is a SystemVerilog keyword
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       wr_en,
  input  logic [3:0] wr_addr,
  input  logic [7:0] wr_data,
  input  logic [3:0] rd_addr,
  input  logic       fbdiv,
  input  logic       bb,
  input  logic       early,
  input  logic       late,
  input  logic       ref_ok,
  output logic [4:0] band,
  output logic [6:0] trim,
  output logic [2:0] gain,
  output logic [4:0] ndiv,
  output logic       en,
  output logic       preset,
  output logic       step,
  output logic       rst_line,
  output logic       rst_count,
  output logic       cp_en,
  output logic       inj_en,
  output logic       lock,
  output logic       lol,
  output logic       cal_fail,
  output logic [7:0] rd_data,
  output logic       wide
);

  logic              por_n;
  logic              run_n;
  logic              run_ok;
  logic              armed;
  logic              ref_held;
  logic [9:0]        fb_count;
  logic              bb_fall, early_fall, late_fall;
  logic              bb_q, early_q, late_q;
  logic              start;
  logic              auto_relock;
  logic              manual_band;
  logic              manual_trim;
  logic              background_trim;
  logic [4:0]        n_shadow;
  logic              n_written;
  logic [4:0]        band_set;
  logic signed [6:0] trim_set;
  logic signed [6:0] trim_code;
  logic              lol_held;
  logic              lol_set;
  logic              loss;
  logic              restart;
  logic              closed;
  logic              search_done;
  logic              timeout;
  logic              trim_converged;
  logic              trim_fail;
  logic [7:0]        last_count;

  // resets: por_n from rst_n alone; run_n also falls, without a clock, when ref_ok does
  reset_sync u_por (
    .clk   (ref_clk),
    .arst_n(rst_n),
    .srst_n(por_n)
  );

  reset_sync u_run (
    .clk   (ref_clk),
    .arst_n(rst_n & ref_ok),
    .srst_n(run_n)
  );

  // run_ok is run_n one cycle later, for synchronous use; it falls with run_n
  always_ff @(posedge ref_clk or negedge run_n) begin
    if (!run_n) run_ok <= 1'b0;
    else run_ok <= 1'b1;
  end

  // armed once the reference has run since reset, so that a slow first ref_ok is no loss
  always_ff @(posedge ref_clk or negedge por_n) begin
    if (!por_n) armed <= 1'b0;
    else if (run_ok) armed <= 1'b1;
  end

  assign ref_held = armed && !run_ok;

  // arbiter decisions: taken at the falling edge of ref, half a period after the reference edge,
  // and again at the rising edge so that a decision that came late has time to resolve
  always_ff @(negedge ref_clk or negedge por_n) begin
    if (!por_n) begin
      bb_fall    <= 1'b0;
      early_fall <= 1'b0;
      late_fall  <= 1'b0;
    end else begin
      bb_fall    <= bb;
      early_fall <= early;
      late_fall  <= late;
    end
  end

  always_ff @(posedge ref_clk or negedge por_n) begin
    if (!por_n) begin
      bb_q    <= 1'b0;
      early_q <= 1'b0;
      late_q  <= 1'b0;
    end else begin
      bb_q    <= bb_fall;
      early_q <= early_fall;
      late_q  <= late_fall;
    end
  end

  fbdiv_counter u_count (
    .fbdiv  (fbdiv),
    .ref_clk(ref_clk),
    .rst_n  (rst_n),
    .por_n  (por_n),
    .count  (fb_count)
  );

  registers u_registers (
    .clk            (ref_clk),
    .por_n          (por_n),
    .wr_en          (wr_en),
    .wr_addr        (wr_addr),
    .wr_data        (wr_data),
    .rd_addr        (rd_addr),
    .lock           (lock),
    .lol_set        (lol_set),
    .cal_fail       (cal_fail),
    .search_done    (search_done),
    .band           (band),
    .trim           (trim_code),
    .gain           (gain),
    .last_count     (last_count),
    .start          (start),
    .auto_relock    (auto_relock),
    .manual_band    (manual_band),
    .manual_trim    (manual_trim),
    .background_trim(background_trim),
    .n_shadow       (n_shadow),
    .n_written      (n_written),
    .band_set       (band_set),
    .trim_set       (trim_set),
    .lol            (lol_held),
    .rd_data        (rd_data)
  );

  // restarts: software, a new N, the reference's return, and a loss with auto-relock
  assign restart = start || n_written || ref_held || (loss && auto_relock);
  assign lol_set = loss || ref_held;

  // a lost reference shows on lol at once, before any clock
  assign lol = lol_held || (armed && !ref_ok);

  sequencer u_sequencer (
    .clk        (ref_clk),
    .por_n      (por_n),
    .run_n      (run_n),
    .run_ok     (run_ok),
    .restart    (restart),
    .manual_band(manual_band),
    .band_set   (band_set),
    .n_shadow   (n_shadow),
    .fb_count   (fb_count),
    .lock       (lock),
    .band       (band),
    .gain       (gain),
    .ndiv       (ndiv),
    .en         (en),
    .preset     (preset),
    .step       (step),
    .rst_line   (rst_line),
    .rst_count  (rst_count),
    .inj_en     (inj_en),
    .cp_en      (cp_en),
    .closed     (closed),
    .search_done(search_done),
    .timeout    (timeout),
    .last_count (last_count)
  );

  lock_detector u_lock (
    .clk     (ref_clk),
    .run_n   (run_n),
    .clear   (restart),
    .enable  (closed && cp_en),
    .outside (early_q || late_q),
    .fb_count(fb_count),
    .lock    (lock),
    .loss    (loss)
  );

  offset_trim u_trim (
    .clk        (ref_clk),
    .por_n      (por_n),
    .restart    (restart),
    .enable     (lock),
    .manual     (manual_trim),
    .manual_code(trim_set),
    .background (background_trim),
    .bb         (bb_q),
    .code       (trim_code),
    .converged  (trim_converged),
    .fail       (trim_fail)
  );

  assign trim = trim_code;
  assign wide = !trim_converged;

  // cal_fail: no lock within 8 us of a start, or the trim pinned at an end; a software start
  // or a new N clears it
  always_ff @(posedge ref_clk or negedge por_n) begin
    if (!por_n) cal_fail <= 1'b0;
    else if (timeout || trim_fail) cal_fail <= 1'b1;
    else if (start || n_written) cal_fail <= 1'b0;
  end

endmodule
