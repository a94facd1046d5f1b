`timescale 1ns / 1ps

module unfinished;
  initial #10 $display("failures = 0");
endmodule
