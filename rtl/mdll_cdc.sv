module mdll_sync #(
  parameter int WIDTH = 1
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] d,
  output logic [WIDTH-1:0] q
);
  logic [WIDTH-1:0] meta;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      meta <= '0;
      q    <= '0;
    end else begin
      meta <= d;
      q    <= meta;
    end
endmodule

module mdll_reset_sync (
  input  logic clk,
  input  logic rst_n,
  output logic rst_sync_n
);
  logic meta;

  // asserted at once, released two edges after rst_n
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      meta       <= 1'b0;
      rst_sync_n <= 1'b0;
    end else begin
      meta       <= 1'b1;
      rst_sync_n <= meta;
    end
endmodule

module mdll_div_count #(
  parameter int WIDTH = 9
) (
  input  logic             div,
  input  logic             rst_n,
  output logic [WIDTH-1:0] gray
);
  logic             div_rst_n;
  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] binary_next;

  mdll_reset_sync div_reset (.clk(div), .rst_n(rst_n), .rst_sync_n(div_rst_n));

  assign binary_next = binary + 1'b1;

  // gray is a flop output, so only one bit moves per div edge at the synchroniser
  always_ff @(posedge div or negedge div_rst_n)
    if (!div_rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end
endmodule

module mdll_gray_to_binary #(
  parameter int WIDTH = 9
) (
  input  logic [WIDTH-1:0] gray,
  output logic [WIDTH-1:0] binary
);
  for (genvar bit_index = 0; bit_index < WIDTH; bit_index++) begin : decode
    assign binary[bit_index] = ^(gray >> bit_index);
  end
endmodule
