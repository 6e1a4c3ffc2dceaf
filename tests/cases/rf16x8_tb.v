`timescale 1ns/1ps

// writes every word, reads them back, writes the complement in reverse order and reads again
module rf16x8_tb;
  reg CLK = 0, WE = 0;
  reg [3:0] WADDR = 0, RADDR = 0;
  reg [7:0] DIN = 0;
  wire [7:0] RDATA;
  integer word, errors = 0;
  reg [7:0] table_ [0:15];

  rf16x8 dut (.CLK(CLK), .WE(WE), .WADDR(WADDR), .DIN(DIN), .RADDR(RADDR), .RDATA(RDATA));

  task write(input [3:0] address, input [7:0] data);
    begin
      WADDR = address; DIN = data; WE = 1;
      #2 CLK = 1;
      #3 CLK = 0;
      #1 WE = 0;
      table_[address] = data;
    end
  endtask

  task check(input [3:0] address);
    begin
      RADDR = address;
      #3;
      if (RDATA !== table_[address]) begin
        errors = errors + 1;
        $display("word %0d: read %b, wrote %b", address, RDATA, table_[address]);
      end
    end
  endtask

  initial begin
    for (word = 0; word < 16; word = word + 1) write(word, 8'h5a ^ (word * 8'h13));
    for (word = 0; word < 16; word = word + 1) check(word);
    for (word = 15; word >= 0; word = word - 1) write(word, ~table_[word]);
    // a clock edge with WE low writes nothing
    WADDR = 3; DIN = ~table_[3];
    #2 CLK = 1;
    #3 CLK = 0;
    for (word = 0; word < 16; word = word + 1) check(word);
    $display("errors = %0d", errors);
    $finish;
  end
endmodule
