// Stand-in bench that does not compile.
module logic_broken;
  initial $display("failures = 0")
endmodule
