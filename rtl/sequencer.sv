module sequencer (
  input  logic       clk,
  input  logic       por_n,
  input  logic       run_n,
  input  logic       run_ok,
  input  logic       restart,
  input  logic       manual_band,
  input  logic [4:0] band_set,
  input  logic [4:0] n_shadow,
  input  logic [9:0] fb_count,
  input  logic       lock,
  output logic [4:0] band,
  output logic [2:0] gain,
  output logic [4:0] ndiv,
  output logic       en,
  output logic       preset,
  output logic       step,
  output logic       rst_line,
  output logic       rst_count,
  output logic       inj_en,
  output logic       cp_en,
  output logic       closed,
  output logic       search_done,
  output logic       timeout,
  output logic [7:0] last_count
);

  // sequence timing, reference cycles
  localparam int PresetCycles = 160;  // vc_preset settles in up to 518 ns from power-up (ss)
  localparam int BandSettle   = 4;    // the count's synchroniser takes about 2.5 of them
  localparam int CoarseWindow = 16;
  localparam int FineWindow   = 64;
  localparam int KvWindow     = 176;
  localparam int StepSettle   = 80;   // the step to vc_step settles in up to 252 ns (ss)
  localparam int InjectCycles = 5;    // inj_en lags the state by one: 4 cycles before the pump
  localparam int LockTimeout  = 2000; // 8 us

  // The gain code aims beta = Icp kv / (C_lf fref) with kv = (count_high - count_low) /
  // (KvWindow 30 mV), the slope over the count at N fref, which is the lock point's frequency. With
  // the pump's nominal Icp = 40 uA (0.6 + code/7) and C_lf = 4 pF, code k + 1 is taken while
  // delta <= GainScale KvWindow / (400 (4.7 + k)), GainScale = 400 x 7 B C_lf fref 30 mV / 40 uA.
  // B is 0.2129 rather than 0.23 because the pump gives up to 1.10 of its nominal Icp/C_lf (ff);
  // beta then lands at 0.19-0.24 at every N and corner with the count off by one edge (make model).
  localparam int GainScale = 447;

  function automatic logic [2:0] gain_for(input logic signed [11:0] difference);
    logic [2:0] code;
    code = '0;
    for (int k = 0; k < 7; k++)
      if (int'(difference) <= GainScale * KvWindow / (400 * k + 1880)) code = code + 1'b1;
    return code;
  endfunction

  typedef enum logic [2:0] {
    Preset,
    Settle,
    Count,
    Gain,
    Inject,
    Closed
  } state_t;

  state_t             state;
  logic        [2:0]  phase;
  logic        [7:0]  timer;
  logic        [10:0] lock_timer;
  logic               lock_seen;
  logic        [9:0]  count_start;
  logic        [9:0]  count_low;
  logic signed [11:0] delta;

  logic        [7:0]  settle_cycles;
  logic        [7:0]  window_cycles;
  logic        [4:0]  trial_bit;
  logic        [9:0]  measured;
  logic signed [11:0] measured_delta;

  // phases 0-4 are the band search's decisions, 5 and 6 the two kv levels
  always_comb begin
    settle_cycles = (phase == 3'd6) ? 8'(StepSettle) : 8'(BandSettle);
    if (phase < 3'd3) window_cycles = 8'(CoarseWindow);
    else if (phase < 3'd5) window_cycles = 8'(FineWindow);
    else window_cycles = 8'(KvWindow);
    trial_bit = 5'b10000 >> phase;
  end

  // count over the window
  always_comb begin
    measured       = fb_count - count_start;
    measured_delta = $signed({2'b00, measured}) - $signed({2'b00, count_low});
  end

  always_ff @(posedge clk or negedge por_n) begin
    if (!por_n) begin
      state       <= Preset;
      phase       <= '0;
      timer       <= '0;
      en          <= 1'b0;
      preset      <= 1'b1;
      step        <= 1'b0;
      rst_line    <= 1'b1;
      rst_count   <= 1'b1;
      band        <= 5'b10000;
      ndiv        <= 5'd20;
      gain        <= 3'd3;
      search_done <= 1'b0;
      count_start <= '0;
      count_low   <= '0;
      delta       <= '0;
      last_count  <= '0;
    end else if (restart) begin
      state       <= Preset;
      timer       <= '0;
      en          <= 1'b1;
      preset      <= 1'b1;
      step        <= 1'b0;
      rst_line    <= 1'b1;
      rst_count   <= 1'b1;
      search_done <= 1'b0;
    end else begin
      en <= 1'b1;
      unique case (state)
        Preset: begin
          // N reaches the counter only while rst_count holds it
          if (rst_count) ndiv <= n_shadow;
          if (!run_ok) begin
            timer <= '0;
          end else if (timer == 8'(PresetCycles - 1)) begin
            timer     <= '0;
            rst_line  <= 1'b0;
            rst_count <= 1'b0;
            state     <= Settle;
            if (manual_band) begin
              band        <= band_set;
              phase       <= 3'd5;
              search_done <= 1'b1;
            end else begin
              band  <= 5'b10000;
              phase <= 3'd0;
            end
          end else begin
            timer <= timer + 1'b1;
          end
        end

        Settle: begin
          if (timer == settle_cycles - 1'b1) begin
            timer       <= '0;
            count_start <= fb_count;
            state       <= Count;
          end else begin
            timer <= timer + 1'b1;
          end
        end

        Count: begin
          if (timer == window_cycles - 1'b1) begin
            timer      <= '0;
            last_count <= (measured > 10'd255) ? 8'd255 : measured[7:0];
            state      <= Settle;
            if (phase < 3'd5) begin
              // a trial bit stays set (the slower band) while the line still reaches the target
              if (phase == 3'd4) begin
                band        <= (measured >= 10'(window_cycles)) ? band : band & ~trial_bit;
                search_done <= 1'b1;
              end else begin
                band <= ((measured >= 10'(window_cycles)) ? band : band & ~trial_bit)
                        | (trial_bit >> 1);
              end
              phase <= phase + 1'b1;
            end else if (phase == 3'd5) begin
              count_low <= measured;
              step      <= 1'b1;
              phase     <= 3'd6;
            end else begin
              delta <= measured_delta;
              state <= Gain;
            end
          end else begin
            timer <= timer + 1'b1;
          end
        end

        Gain: begin
          // a count_high not above count_low passes every threshold: code 7
          gain   <= gain_for(delta);
          preset <= 1'b0;
          step   <= 1'b0;
          state  <= Inject;
        end

        Inject: begin
          if (timer == 8'(InjectCycles - 1)) begin
            timer <= '0;
            state <= Closed;
          end else begin
            timer <= timer + 1'b1;
          end
        end

        Closed: ;

        default: state <= Preset;
      endcase
    end
  end

  // lock timeout: 8 us from each start
  always_ff @(posedge clk or negedge por_n) begin
    if (!por_n) begin
      lock_timer <= '0;
      lock_seen  <= 1'b0;
      timeout    <= 1'b0;
    end else if (restart) begin
      lock_timer <= '0;
      lock_seen  <= 1'b0;
      timeout    <= 1'b0;
    end else begin
      if (lock) lock_seen <= 1'b1;
      timeout <= 1'b0;
      if (!lock_seen && !lock && run_ok) begin
        if (lock_timer == 11'(LockTimeout - 1)) timeout <= 1'b1;
        if (lock_timer != 11'(LockTimeout)) lock_timer <= lock_timer + 1'b1;
      end
    end
  end

  // injection, cleared at once by a lost reference
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) inj_en <= 1'b0;
    else inj_en <= !restart && (state == Inject || state == Closed);
  end

  assign closed = (state == Closed);

  // The pump is switched on the falling edge of ref, near mid-count, where the detector is held
  // clear, so that it never takes part of a pulse.
  always_ff @(negedge clk or negedge run_n) begin
    if (!run_n) cp_en <= 1'b0;
    else cp_en <= closed && inj_en;
  end

endmodule
