module gated_bank (
  input            clk,
  input            rst,
  input            en,
  input      [3:0] din,
  output reg [3:0] dout
);

  wire gclk;

  // reset also opens the gate, so the bank clears on the next edge
  ICGx1_ASAP7_75t_SL gate (
    .CLK (clk),
    .ENA (en | rst),
    .SE  (1'b0),
    .GCLK(gclk)
  );

  always @(posedge gclk)
    dout <= rst ? 4'b0 : din;

endmodule
