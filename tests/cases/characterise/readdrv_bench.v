`timescale 1ns/1ps
module readdrv_bench;
  reg a, r, rb;
  wire z;
  tri0 pulled;

  nb_readdrv_1 dut (.A(a), .R(r), .RB(rb), .Z(z));
  nb_readdrv_1 other (.A(a), .R(r), .RB(rb), .Z(pulled));

  initial begin
    a = 0; r = 1; rb = 0;
    #5 $display("on %b", z);
    a = 1;
    #5 $display("on %b", z);
    r = 0; rb = 1;
    #5 $display("off %b", z);
    $display("off %b", pulled);
    $finish;
  end
endmodule
