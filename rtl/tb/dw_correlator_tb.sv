`timescale 1ns / 1ps

module dw_correlator_tb;

  localparam time CLOCK_PERIOD = 1250ns;
  localparam time BIT_PERIOD   = 10us;
  localparam time TAIL         = 850ns;
  localparam time GAP          = 40us;
  localparam real WEAK_DBM     = -45.0;
  localparam real STRONG_DBM   = -20.0;
  localparam logic [7:0] WAKE_CODE  = 8'hB5;
  localparam logic [7:0] OTHER_CODE = 8'hC9;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       carrier = 1'b0;
  logic       rx_n;
  logic [7:0] code = WAKE_CODE;
  logic       wake;
  logic       bit_strobe;
  logic [7:0] bits;

  int passed = 0;
  int failed = 0;
  int strobes = 0;
  int long_strobes = 0;
  int gated_edges = 0;
  logic strobe_before = 1'b0;
  real  rf_dbm = WEAK_DBM;
  time  tail = 0ns;
  logic direct = 1'b0;

  // receive chain
`ifdef CHAIN_MODEL
  // Sample-exact patterns bypass the model, which would round their edges.
  logic chain_rx_n;

  dw_chain chain (
    .rf_dbm  (rf_dbm),
    .carrier (carrier && !direct),
    .ripple  (0.0),
    .rx_n    (chain_rx_n)
  );

  assign rx_n = direct ? !carrier : chain_rx_n;
`else
  assign rx_n = !carrier;
`endif

  dw_correlator dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .rx_n       (rx_n),
    .code       (code),
    .wake       (wake),
    .bit_strobe (bit_strobe),
    .bits       (bits)
  );

  always #(CLOCK_PERIOD / 2) clk = !clk;

  // monitors
  always @(negedge clk) begin
    if (bit_strobe) begin
      strobes++;
      if (strobe_before)
        long_strobes++;
    end
    strobe_before <= bit_strobe;
  end

  always @(posedge dut.gated_clk)
    gated_edges++;

  initial begin
    #100ms;
    $display("FAIL watchdog expired");
    failed++;
    $fatal(1, "watchdog");
  end

  task automatic check(input bit condition, input string name);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s (wake %b, bits %h, strobe %b) at %0t", name, wake, bits,
               bit_strobe, $time);
    end
  endtask

  // Reset is released on a falling edge, so that a pattern driven from
  // there is sampled from the first rising edge on.
  task automatic reset_dut(input logic carrier_on);
    @(negedge clk);
    rst_n   = 1'b0;
    carrier = carrier_on;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
  endtask

  task automatic idle(input int samples);
    carrier = 1'b0;
    repeat (samples) @(negedge clk);
  endtask

  // one sample a clock, 1 is carrier, first sample in the top bit
  task automatic drive_samples(input logic [63:0] pattern, input int count);
    for (int i = count - 1; i >= 0; i--) begin
      carrier = pattern[i];
      @(negedge clk);
    end
  endtask

  task automatic drive_code(input logic [7:0] value);
    for (int i = 7; i >= 0; i--)
      drive_samples({64{value[i]}}, 8);
  endtask

  // asynchronous OOK, every carrier burst stretched by tail
  task automatic send(input logic [7:0] value);
    for (int i = 7; i >= 0; i--) begin
      if (value[i]) begin
        carrier = 1'b1;
        #(BIT_PERIOD);
      end else if (i < 7 && value[i + 1] && tail > 0) begin
        #(tail);
        carrier = 1'b0;
        #(BIT_PERIOD - tail);
      end else begin
        carrier = 1'b0;
        #(BIT_PERIOD);
      end
    end
    if (value[0] && tail > 0)
      #(tail);
    carrier = 1'b0;
  endtask

  // The second variant stretches every burst, by TAIL where rx_n is driven
  // directly and by the chain's own slower release of a strong carrier
  // through the model.
  task automatic select_variant(input int variant);
`ifdef CHAIN_MODEL
    rf_dbm = variant ? STRONG_DBM : WEAK_DBM;
`else
    tail = variant ? TAIL : 0ns;
`endif
  endtask

  task automatic start_at(input time phase);
    @(posedge clk);
    #(phase);
  endtask

  task automatic armed_start(input time phase);
    reset_dut(1'b0);
    idle(12);
    start_at(phase);
  endtask

  // wake code, other codes, one-bit flips and tails, as OOK envelopes
  task automatic envelope_checks(input int variant);
    int strobe_mark;
    logic [7:0] codes[4];
    logic [7:0] flipped;

    codes = '{8'h80, 8'hFF, 8'hC3, 8'hA5};
    select_variant(variant);

    // set code at every clock phase
    for (int step = 0; step < 10; step++) begin
      code = WAKE_CODE;
      armed_start(step * 125ns);
      strobe_mark = strobes;
      send(WAKE_CODE);
      idle(8);
      check(wake, $sformatf("wake, phase %0t variant %0d", step * 125ns, variant));
      check(bits == WAKE_CODE, $sformatf("bits, phase %0t variant %0d", step * 125ns, variant));
      check(strobes - strobe_mark == 8, $sformatf("strobes, phase %0t variant %0d", step * 125ns, variant));
    end

    // other codes
    foreach (codes[c]) begin
      code = codes[c];
      armed_start(400ns);
      send(codes[c]);
      idle(8);
      check(wake && bits == codes[c], $sformatf("wake on code %h, variant %0d", codes[c], variant));
    end

    // one-bit flips
    code = WAKE_CODE;
    for (int i = 0; i < 8; i++)
      for (int phase = 0; phase < 2; phase++) begin
        flipped = WAKE_CODE ^ (8'h01 << i);
        armed_start(phase ? 700ns : 150ns);
        strobe_mark = strobes;
        send(flipped);
        idle(24);
        check(!wake, $sformatf("no wake on %h, variant %0d", flipped, variant));
        if (i < 7)
          check(bits == flipped && strobes - strobe_mark == 8,
                $sformatf("decoded %h, variant %0d", flipped, variant));
      end

    // the tail of a code ending in 1, then the set code
    for (int step = 0; step < 10; step++) begin
      code = WAKE_CODE;
      armed_start(step * 125ns);
      send(OTHER_CODE);
      #(GAP - tail);
      send(WAKE_CODE);
      idle(8);
      check(wake && bits == WAKE_CODE,
            $sformatf("wake after tail, phase %0t variant %0d", step * 125ns, variant));
    end
    select_variant(0);
  endtask

  initial begin : tests
    int strobe_mark;
    int edge_mark;

    envelope_checks(0);

    // majority boundaries
    direct = 1'b1;
    code = 8'hAB;
    reset_dut(1'b0);
    idle(10);
    strobe_mark = strobes;
    drive_samples({8'b11111000, 8'b11110000, 8'b10101011, 8'b01010101,
                   8'b00011111, 8'b10000111, 8'b11111111, 8'b01110110}, 64);
    idle(4);
    check(bits == 8'hAB && strobes - strobe_mark == 8, "5 of 8 is 1, 4 of 8 is 0");
    check(wake, "wake on majority frame");

    code = 8'hAA;
    reset_dut(1'b0);
    idle(10);
    drive_samples({8'b10001111, 8'b11110000, 8'b10101011, 8'b01010101,
                   8'b00011111, 8'b10000111, 8'b11111111, 8'b01100110}, 64);
    idle(4);
    check(bits == 8'hAA && wake, "first bit of 5 with early idle, last bit of 4");

    code = 8'hAB;
    reset_dut(1'b0);
    idle(10);
    strobe_mark = strobes;
    drive_samples({8'b11110000}, 8);
    check(strobes == strobe_mark, "first bit of 4 abandoned");
    drive_samples({8'b11111000, 8'b11110000, 8'b10101011, 8'b01010101,
                   8'b00011111, 8'b10000111, 8'b11111111, 8'b01110110}, 64);
    idle(4);
    check(bits == 8'hAB && wake && strobes - strobe_mark == 8, "frame after abandoned first bit");

    // arming
    code = WAKE_CODE;
    reset_dut(1'b1);
    strobe_mark = strobes;
    drive_samples({20{1'b1}}, 20);
    drive_samples({7{1'b0}}, 7);
    drive_samples({12{1'b1}}, 12);
    drive_samples({8{1'b0}}, 8);
    check(strobes == strobe_mark, "carrier at reset and after 7 idle samples starts no frame");
    drive_code(WAKE_CODE);
    idle(4);
    check(wake && strobes - strobe_mark == 8, "frame after 8 idle samples");

    reset_dut(1'b0);
    strobe_mark = strobes;
    drive_samples({7{1'b0}}, 7);
    drive_samples({12{1'b1}}, 12);
    drive_samples({8{1'b0}}, 8);
    check(strobes == strobe_mark, "reset value of the synchroniser is not idle");
    drive_code(WAKE_CODE);
    idle(4);
    check(wake && strobes - strobe_mark == 8, "frame after 8 idle samples from reset");
    direct = 1'b0;

    // reset in the middle of a frame
    code = WAKE_CODE;
    armed_start(500ns);
    fork
      send(WAKE_CODE);
    join_none
    #35us;
    @(negedge clk);
    rst_n = 1'b0;
    #1ns;
    check(!wake && !bit_strobe && bits == 8'h00, "outputs cleared by reset");
    @(negedge clk);
    rst_n = 1'b1;
    strobe_mark = strobes;
    #(20us);
    check(strobes == strobe_mark, "no frame before arming after reset");
    wait fork;
    idle(80);
    check(!wake, "no wake from the rest of an interrupted code");
    send(WAKE_CODE);
    idle(8);
    check(wake && bits == WAKE_CODE, "wake after reset in a frame");

    // long idle with the clock gated
    code = WAKE_CODE;
    armed_start(0ns);
    edge_mark = gated_edges;
    strobe_mark = strobes;
    idle(400);
    check(gated_edges == edge_mark && strobes == strobe_mark && !wake,
          "gated clock stopped and no frame while armed and idle");
    send(WAKE_CODE);
    check(gated_edges - edge_mark >= 60, "gated clock running in a frame");
    // The chain's tail after the last 1 can open a false frame, which is
    // dropped at the fourth idle sample of its first bit, up to 9 clocks
    // after the frame with the model's comparator delay.
    idle(16);
    edge_mark = gated_edges;
    idle(16);
    check(gated_edges == edge_mark && !bit_strobe, "gated clock stopped after the frame");

    // wake holds until reset
    send(8'h80);
    idle(8);
    check(wake && bits == 8'h80, "wake holds over a later frame");
    reset_dut(1'b0);
    check(!wake, "wake cleared by reset");

    // Strong carriers run last, because the model's linear high-pass holds
    // AMP tens of millivolts below its rest for tens of milliseconds after
    // them.
    envelope_checks(1);

    check(long_strobes == 0, "bit_strobe lasts one cycle");

    if (failed > 0)
      $fatal(1, "%0d checks failed", failed);
    $finish;
  end

  final
    $display("%0d passed, %0d failed", passed, failed);

endmodule
