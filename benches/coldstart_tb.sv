`timescale 1ps / 1ps

module coldstart_tb;
  // plusargs: period_ps, release_ps (rst_n rises), after (cycles recorded after the first band
  // window starts), limit (cycles in all before the bench gives up)
  longint period_ps, release_ps;
  int     after, limit;

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       div = 1'b0;
  logic       early = 1'b0;
  logic [3:0] addr = 4'h0;
  logic [7:0] wdata = 8'h00;
  logic       we = 1'b0;
  logic [7:0] rdata;
  logic       en, align, inj_en, cp_en, preset, acq_up, acq_dn, lock, band_err;
  logic [2:0] band;
  logic [4:0] trim;
  logic [1:0] nsel;

  mdll_ctrl dut (.*);

  localparam int SIGNALS = 10;
  logic [16:0] outputs;
  assign outputs = {en, band, trim, nsel, align, inj_en, cp_en, preset, acq_up, acq_dn};
  logic [4:0] shown [SIGNALS];

  function automatic string name_of(int index);
    case (index)
      0: return "en";
      1: return "band";
      2: return "trim";
      3: return "nsel";
      4: return "align";
      5: return "inj_en";
      6: return "cp_en";
      7: return "preset";
      8: return "acq_up";
      default: return "acq_dn";
    endcase
  endfunction

  function automatic logic [4:0] value_of(int index);
    case (index)
      0: return {4'd0, en};
      1: return {2'd0, band};
      2: return trim;
      3: return {3'd0, nsel};
      4: return {4'd0, align};
      5: return {4'd0, inj_en};
      6: return {4'd0, cp_en};
      7: return {4'd0, preset};
      8: return {4'd0, acq_up};
      default: return {4'd0, acq_dn};
    endcase
  endfunction

  logic recording = 1'b0;
  logic window_seen = 1'b0;
  longint window_at;
  int cycle = 0;

  initial begin
    if (!$value$plusargs("period_ps=%d", period_ps) || !$value$plusargs("release_ps=%d", release_ps)
        || !$value$plusargs("after=%d", after) || !$value$plusargs("limit=%d", limit)) begin
      $display("error missing plusarg");
      $finish;
    end
    // rising edges at 0, period_ps, 2 period_ps ..
    forever begin
      ref_clk = 1'b1;
      #(period_ps / 2);
      ref_clk = 1'b0;
      #(period_ps - period_ps / 2);
    end
  end

  initial begin
    #(release_ps);
    rst_n = 1'b1;
  end

  // the outputs are flops on ref_clk: they are read once each edge's updates have settled
  always @(posedge ref_clk) begin
    longint edge_at;
    edge_at = $time;
    if (dut.window_start && dut.state == dut.STATE_BAND && !window_seen && recording) begin
      window_seen = 1'b1;
      window_at = edge_at;
      $display("window %0d", edge_at);
    end
    #1;
    if (!recording) begin
      if (!$isunknown(outputs)) begin
        if (edge_at >= release_ps) begin
          $display("error outputs unknown until %0d ps, after the release", edge_at);
          $finish;
        end
        for (int index = 0; index < SIGNALS; index++) begin
          $display("initial %0d %s %0d", edge_at, name_of(index), value_of(index));
          shown[index] = value_of(index);
        end
        recording = 1'b1;
      end
    end else
      for (int index = 0; index < SIGNALS; index++)
        if (value_of(index) !== shown[index]) begin
          $display("change %0d %s %0d", edge_at, name_of(index), value_of(index));
          shown[index] = value_of(index);
        end
    cycle++;
    if (window_seen && edge_at >= window_at + after * period_ps) begin
      $display("end %0d", edge_at);
      $finish;
    end
    if (cycle >= limit) begin
      $display("error no band window in %0d cycles", limit);
      $finish;
    end
  end

  // a change away from an edge would not be seen above
  always @(outputs)
    if (recording && $time % period_ps != 0)
      $display("error output change at %0d ps, off a reference edge", $time);
endmodule
