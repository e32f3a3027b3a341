`timescale 1ps / 1ps

module reset_tb;
  localparam int CHECKS = 4000;

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       div = 1'b0;
  logic       early = 1'b0;
  logic [3:0] addr = 4'h2;
  logic [7:0] wdata = 8'h00;
  logic       we = 1'b0;
  logic [7:0] rdata;
  logic       en, align, inj_en, cp_en, preset, acq_up, acq_dn, lock, band_err;
  logic [2:0] band;
  logic [4:0] trim;
  logic [1:0] nsel;

  mdll_ctrl dut (.*);

  always #5000 ref_clk = ~ref_clk;
  // div a little off the reference and early from a fixed-seed pattern, so every path moves
  always #4850 div = ~div;

  localparam int WIDTH = 27;
  logic [WIDTH-1:0] outputs;
  assign outputs = {rdata, en, band, trim, nsel, align, inj_en, cp_en, preset, acq_up, acq_dn, lock, band_err};

  logic [WIDTH-1:0] unknown_seen = '0;
  int unknown_samples = 0;
  int seed = 7;

  task automatic check(input string when);
    for (int bit_index = 0; bit_index < WIDTH; bit_index++)
      if ($isunknown(outputs[bit_index])) begin
        if (!unknown_seen[bit_index]) $display("unknown output bit %0d at %0t ps (%s)", bit_index, $time, when);
        unknown_seen[bit_index] = 1'b1;
        unknown_samples++;
      end
  endtask

  initial begin
    // reset asserted at time zero, checked from the second reference edge on
    repeat (2) @(posedge ref_clk);
    #1000 check("in reset");
    repeat (3) begin
      @(negedge ref_clk) check("in reset");
    end
    @(negedge ref_clk) rst_n = 1'b1;
    for (int cycle = 0; cycle < CHECKS; cycle++) begin
      @(negedge ref_clk);
      check("after reset");
      early = $random(seed);
      addr  = cycle[3:0];
      we    = (cycle % 97) == 50;
      wdata = (cycle % 194) == 50 ? 8'd6 : 8'd7;
      if (cycle == 2000) begin
        rst_n = 1'b0;
        #1000 check("reset again");
      end
      if (cycle == 2010) rst_n = 1'b1;
    end
    $display("unknown_samples = %0d", unknown_samples);
    $display("unknown_outputs = %0d", $countones(unknown_seen));
    $finish;
  end
endmodule
