module defined_tb;
  int failed = 0;

  initial begin
`ifndef CHAIN_MODEL
    $display("FAIL CHAIN_MODEL is not defined");
    failed = 1;
`endif
    if (failed > 0)
      $fatal(1, "1 check failed");
  end

  final
    $display("%0d passed, %0d failed", 1 - failed, failed);
endmodule
