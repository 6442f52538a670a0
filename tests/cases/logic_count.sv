// Stand-in bench that counts two failures.
module logic_count;
  initial begin
    $display("FAIL stand-in: first");
    $display("FAIL stand-in: second");
    $display("failures = 2");
    $finish;
  end
endmodule
