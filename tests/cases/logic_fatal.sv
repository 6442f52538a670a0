// Stand-in bench that stops with an error after printing a count.
module logic_fatal;
  initial begin
    $display("failures = 0");
    $fatal(1, "stopped");
  end
endmodule
