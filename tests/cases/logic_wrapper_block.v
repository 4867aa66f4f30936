module block(clk, d, q, en);
  input clk;
  wire clk;
  input [1:0] d;
  wire [1:0] d;
  output [1:0] q;
  wire [1:0] q;
  output en;
  wire en;
endmodule
