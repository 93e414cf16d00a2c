module offset_trim (
  input  logic              clk,
  input  logic              por_n,
  input  logic              restart,
  input  logic              enable,
  input  logic              manual,
  input  logic signed [6:0] manual_code,
  input  logic              background,
  input  logic              bb,
  output logic signed [6:0] code,
  output logic              converged,
  output logic              fail
);

  localparam int WindowCycles = 32;
  localparam int EndWindows   = 4;

  // A positive code delays the detector's reference input, which moves the lock point towards
  // fb later; bb = 1 (reference first) in most of a window therefore steps the code down.
  typedef enum logic [1:0] {
    Hold,
    Up,
    Down
  } direction_t;

  logic [4:0]  cycle;
  logic [5:0]  ones;
  logic [5:0]  ones_total;
  logic [1:0]  end_windows;
  direction_t  last_direction;
  direction_t  direction;
  logic        at_end;
  logic        running;

  assign running    = enable && !manual && (!converged || background);
  assign ones_total = ones + 6'(bb);

  always_comb begin
    if (ones_total > 6'(WindowCycles / 2)) direction = Down;
    else if (ones_total < 6'(WindowCycles / 2)) direction = Up;
    else direction = Hold;
    at_end = (direction == Down && code == -7'sd64) || (direction == Up && code == 7'sd63);
  end

  always_ff @(posedge clk or negedge por_n) begin
    if (!por_n) begin
      code           <= '0;
      converged      <= 1'b0;
      fail           <= 1'b0;
      cycle          <= '0;
      ones           <= '0;
      end_windows    <= '0;
      last_direction <= Hold;
    end else if (restart) begin
      converged      <= 1'b0;
      fail           <= 1'b0;
      cycle          <= '0;
      ones           <= '0;
      end_windows    <= '0;
      last_direction <= Hold;
    end else if (manual) begin
      code      <= manual_code;
      converged <= enable;
      fail      <= 1'b0;
      cycle     <= '0;
      ones      <= '0;
    end else if (!running) begin
      fail  <= 1'b0;
      cycle <= '0;
      ones  <= '0;
    end else begin
      fail <= 1'b0;
      if (cycle == 5'(WindowCycles - 1)) begin
        cycle <= '0;
        ones  <= '0;

        // the first reversal of the step, or an even window, marks convergence
        if (direction == Hold || (last_direction != Hold && direction != last_direction))
          converged <= 1'b1;
        if (direction != Hold) last_direction <= direction;

        if (at_end) begin
          if (end_windows == 2'(EndWindows - 1)) fail <= 1'b1;
          else end_windows <= end_windows + 1'b1;
        end else begin
          end_windows <= '0;
          if (direction == Up) code <= code + 7'sd1;
          else if (direction == Down) code <= code - 7'sd1;
        end
      end else begin
        cycle <= cycle + 1'b1;
        ones  <= ones_total;
      end
    end
  end

endmodule
