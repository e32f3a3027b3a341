module mdll_count_window #(
  parameter int WIDTH = 9
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] count,
  input  logic             start,
  output logic             done,
  output logic [WIDTH-1:0] result
);
  logic [WIDTH-1:0] first;
  logic [5:0]       cycles;
  logic             running;

  // 64 reference cycles between snapshots; windows follow each other until start again
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      first   <= '0;
      cycles  <= '0;
      running <= 1'b0;
      done    <= 1'b0;
      result  <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        first   <= count;
        cycles  <= '0;
        running <= 1'b1;
      end else if (running) begin
        cycles <= cycles + 1'b1;
        if (cycles == 6'd63) begin
          done   <= 1'b1;
          result <= count - first;
          first  <= count;
        end
      end
    end
endmodule

module mdll_vote_window (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       early,
  input  logic       start,
  output logic       done,
  output logic [5:0] result
);
  logic [5:0] votes;
  logic [4:0] cycles;
  logic       running;

  // 32 sampler votes a window; result is the number of early votes
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      votes   <= '0;
      cycles  <= '0;
      running <= 1'b0;
      done    <= 1'b0;
      result  <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        votes   <= '0;
        cycles  <= '0;
        running <= 1'b1;
      end else if (running) begin
        cycles <= cycles + 1'b1;
        if (cycles == 5'd31) begin
          done   <= 1'b1;
          result <= votes + early;
          votes  <= '0;
        end else begin
          votes <= votes + early;
        end
      end
    end
endmodule
