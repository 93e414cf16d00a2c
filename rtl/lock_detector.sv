module lock_detector (
  input  logic       clk,
  input  logic       run_n,
  input  logic       clear,
  input  logic       enable,
  input  logic       outside,
  input  logic [9:0] fb_count,
  output logic       lock,
  output logic       loss
);

  localparam int LockCycles = 64;
  localparam int LossCount  = 4;   // cycles outside the window among the last 16

  logic [6:0]  clear_cycles;
  logic [15:0] history;
  logic [4:0]  outside_count;
  logic [4:0]  outside_next;
  logic [9:0]  count_mark;
  logic [9:0]  count_run;
  logic        count_right;

  assign outside_next = outside_count + 5'(outside) - 5'(history[15]);

  // The arbiters see no error either when the line settles with one injection every two
  // reference cycles (half the rate), so lock also needs one fbdiv edge a cycle over the run,
  // within the synchroniser's one count.
  assign count_run   = fb_count - count_mark;
  assign count_right = count_run >= 10'(LockCycles - 2) && count_run <= 10'(LockCycles);
  assign loss        = lock && enable && (outside_next >= 5'(LossCount));

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      lock          <= 1'b0;
      clear_cycles  <= '0;
      history       <= '0;
      outside_count <= '0;
      count_mark    <= '0;
    end else if (clear || !enable || loss) begin
      lock          <= 1'b0;
      clear_cycles  <= '0;
      history       <= '0;
      outside_count <= '0;
      count_mark    <= fb_count;
    end else begin
      history       <= {history[14:0], outside};
      outside_count <= outside_next;
      if (!lock) begin
        if (clear_cycles == '0) count_mark <= fb_count;
        if (outside) begin
          clear_cycles <= '0;
        end else if (clear_cycles == 7'(LockCycles - 1)) begin
          clear_cycles <= '0;
          lock         <= count_right;
        end else begin
          clear_cycles <= clear_cycles + 1'b1;
        end
      end
    end
  end

endmodule
