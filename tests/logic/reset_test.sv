`timescale 1ps / 1ps

module reset_test;

  logic       ref_clk = 1'b0;
  logic       rst_n;
  logic       wr_en, fbdiv, bb, early, late, ref_ok;
  logic [3:0] wr_addr, rd_addr;
  logic [7:0] wr_data;
  logic [4:0] band, ndiv;
  logic [6:0] trim;
  logic [2:0] gain;
  logic       en, preset, step, rst_line, rst_count, cp_en, inj_en, lock, lol, cal_fail, wide;
  logic [7:0] rd_data;
  logic       running = 1'b0;
  int         unknown = 0;

  meetrix_logic dut (.*);

  always #2000 if (running) ref_clk = !ref_clk;

  task automatic sample(input string label);
    int already;
    already = unknown;
    if ($isunknown(band))      begin unknown++; $display("# %s: band %b", label, band); end
    if ($isunknown(trim))      begin unknown++; $display("# %s: trim %b", label, trim); end
    if ($isunknown(gain))      begin unknown++; $display("# %s: gain %b", label, gain); end
    if ($isunknown(ndiv))      begin unknown++; $display("# %s: ndiv %b", label, ndiv); end
    if ($isunknown(en))        begin unknown++; $display("# %s: en %b", label, en); end
    if ($isunknown(preset))    begin unknown++; $display("# %s: preset %b", label, preset); end
    if ($isunknown(step))      begin unknown++; $display("# %s: step %b", label, step); end
    if ($isunknown(rst_line))  begin unknown++; $display("# %s: rst_line %b", label, rst_line); end
    if ($isunknown(rst_count)) begin unknown++; $display("# %s: rst_count %b", label, rst_count); end
    if ($isunknown(cp_en))     begin unknown++; $display("# %s: cp_en %b", label, cp_en); end
    if ($isunknown(inj_en))    begin unknown++; $display("# %s: inj_en %b", label, inj_en); end
    if ($isunknown(lock))      begin unknown++; $display("# %s: lock %b", label, lock); end
    if ($isunknown(lol))       begin unknown++; $display("# %s: lol %b", label, lol); end
    if ($isunknown(cal_fail))  begin unknown++; $display("# %s: cal_fail %b", label, cal_fail); end
    if ($isunknown(rd_data))   begin unknown++; $display("# %s: rd_data %b", label, rd_data); end
    if ($isunknown(wide))      begin unknown++; $display("# %s: wide %b", label, wide); end
    $display("# %s: %0d unknown", label, unknown - already);
  endtask

  task automatic drive_known;
    {wr_en, fbdiv, bb, early, late, ref_ok} = 6'b000001;
    wr_addr = 4'd0;
    rd_addr = 4'd4;
    wr_data = 8'd0;
  endtask

  initial begin
    // ref never started, every other input unknown: reset alone must define the outputs
    {wr_en, fbdiv, bb, early, late, ref_ok} = 'x;
    wr_addr = 'x;
    rd_addr = 'x;
    wr_data = 'x;

    // rst_n leaves x for 0 after time 0, as a reset pin does at power-up: an asynchronous reset
    // acts on that edge in simulation, and the flops' processes must be waiting for it
    #1 rst_n = 1'b0;
    #100;
    sample("ref stopped from power-up, in reset");
    rst_n = 1'b1;
    #10000;
    sample("ref stopped from power-up, released");

    // ref stopped, its detector not yet tripped
    drive_known;
    rst_n = 1'b0;
    #100;
    sample("ref stopped, ref_ok high, in reset");
    rst_n = 1'b1;
    #10000;

    // ref running
    running = 1'b1;
    #40000;
    rst_n = 1'b0;
    #20000;
    sample("ref running, in reset");
    rst_n = 1'b1;
    #20000;
    sample("ref running, released");

    // ref stops after running, and its detector trips; then reset with ref stopped
    #200000;
    running = 1'b0;
    ref_clk = 1'b0;
    #5000;
    ref_ok = 1'b0;
    #100;
    sample("ref stopped after running");
    rst_n = 1'b0;
    #100;
    sample("ref stopped after running, in reset");

    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
