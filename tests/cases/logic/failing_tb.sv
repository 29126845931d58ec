module failing_tb;
  initial begin
    $display("FAIL planted check");
    $fatal(1, "1 check failed");
  end

  final
    $display("3 passed, 1 failed");
endmodule
