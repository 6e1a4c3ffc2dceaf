`timescale 1ns/1ps
module latch_bench;
  reg d, p, pb;
  wire q;

  nb_bitlatch_1 dut (.D(d), .P(p), .PB(pb), .Q(q));

  initial begin
    p = 1; pb = 0; d = 0;
    #5 $display("open %b", q);
    d = 1;
    #5 $display("open %b", q);
    p = 0; pb = 1;
    #5 d = 0;
    #5 $display("shut %b", q);
    p = 1; pb = 0;
    #5 $display("open %b", q);
    $finish;
  end
endmodule
