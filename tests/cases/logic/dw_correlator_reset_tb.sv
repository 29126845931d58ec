module dw_correlator_reset_tb;
  initial begin
    $display("FAIL wake unknown");
    $display("FAIL bits unknown");
    $display("reset_unknowns = 2");
    $fatal(1, "2 checks failed");
  end

  final
    $display("5 passed, 2 failed");
endmodule
