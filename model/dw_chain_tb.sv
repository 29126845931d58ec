`timescale 1ns / 1ps

// Runs the chain model with the correlator for bench/model.tcl. Each line of
// the +trials file is a burst (level in dBm, code sent, clock phase in ns),
// sent to SEEDS chains at once, each with its own noise seed, and each
// chain's correlator gives one result line. +agreement writes AMP of a
// chain without noise for one bit at AGREEMENT_DBM instead.
module dw_chain_tb #(
  parameter real MATCH_GAIN    = 6.976,
  parameter real DET_GAIN      = 4.889,
  parameter real DET_KNEE      = 0.1176,
  parameter real DET_TAU       = 130.5e-9,
  parameter real STAGE_GAIN    = 10.05,
  parameter real HP_CORNER     = 0.0808,
  parameter real STAGE_TAU     = 0.5735e-6,
  parameter real SLEW_UP       = 0.6068e6,
  parameter real SLEW_DOWN     = 2.135e6,
  parameter real AMP_MAX       = 1.900,
  parameter real TRIP          = 6.704e-3,
  parameter real HYSTERESIS    = 3.009e-3,
  parameter real DELAY_RISE    = 0.4433e-6,
  parameter real DELAY_FALL    = 1.078e-6,
  parameter real PSR_DB        = 34.5,
  parameter real NOISE_RMS     = 0.941e-3,
  parameter real TIME_STEP     = 20e-9,
  parameter int  SEEDS         = 4,
  parameter real AGREEMENT_DBM = -45.0,
  parameter logic [7:0] CODE   = 8'hB5
);

  localparam time CLOCK_PERIOD = 1250ns;
  localparam time BIT_PERIOD   = 10us;

  real  rf_dbm = -100.0;
  logic carrier = 1'b0;
  real  ripple = 0.0;
  logic clk = 1'b0;
  logic rst_n = 1'b0;

  logic [SEEDS-1:0] rx_n;
  logic [SEEDS-1:0] wake;
  logic [SEEDS-1:0] bit_strobe;
  logic [7:0]       bits [SEEDS];

  always #(CLOCK_PERIOD / 2) clk = !clk;

  // one chain and correlator a noise seed
  for (genvar index = 0; index < SEEDS; index++) begin : lane
    dw_chain #(
      .MATCH_GAIN (MATCH_GAIN), .DET_GAIN (DET_GAIN), .DET_KNEE (DET_KNEE),
      .DET_TAU (DET_TAU), .STAGE_GAIN (STAGE_GAIN), .HP_CORNER (HP_CORNER),
      .STAGE_TAU (STAGE_TAU), .SLEW_UP (SLEW_UP), .SLEW_DOWN (SLEW_DOWN), .AMP_MAX (AMP_MAX),
      .TRIP (TRIP), .HYSTERESIS (HYSTERESIS), .DELAY_RISE (DELAY_RISE),
      .DELAY_FALL (DELAY_FALL), .PSR_DB (PSR_DB), .NOISE_RMS (NOISE_RMS),
      .TIME_STEP (TIME_STEP), .SEED (index + 1)
    ) chain (
      .rf_dbm  (rf_dbm),
      .carrier (carrier),
      .ripple  (ripple),
      .rx_n    (rx_n[index])
    );

    dw_correlator correlator (
      .clk        (clk),
      .rst_n      (rst_n),
      .rx_n       (rx_n[index]),
      .code       (CODE),
      .wake       (wake[index]),
      .bit_strobe (bit_strobe[index]),
      .bits       (bits[index])
    );
  end

  // the agreement's chain, without noise
  logic quiet_rx_n;

  dw_chain #(
    .MATCH_GAIN (MATCH_GAIN), .DET_GAIN (DET_GAIN), .DET_KNEE (DET_KNEE),
    .DET_TAU (DET_TAU), .STAGE_GAIN (STAGE_GAIN), .HP_CORNER (HP_CORNER),
    .STAGE_TAU (STAGE_TAU), .SLEW_UP (SLEW_UP), .SLEW_DOWN (SLEW_DOWN), .AMP_MAX (AMP_MAX),
    .TRIP (TRIP), .HYSTERESIS (HYSTERESIS), .DELAY_RISE (DELAY_RISE),
    .DELAY_FALL (DELAY_FALL), .PSR_DB (PSR_DB), .NOISE_RMS (0.0),
    .TIME_STEP (TIME_STEP), .SEED (1)
  ) quiet (
    .rf_dbm  (rf_dbm),
    .carrier (carrier),
    .ripple  (ripple),
    .rx_n    (quiet_rx_n)
  );

  task automatic send(input logic [7:0] value);
    for (int index = 7; index >= 0; index--) begin
      carrier = value[index];
      #(BIT_PERIOD);
    end
    carrier = 1'b0;
  endtask

  // Reset is held while the previous burst dies away, and the correlators
  // then see 12 idle samples, more than the 8 that arm them.
  task automatic trial(input real level, input logic [7:0] value, input int phase);
    rst_n = 1'b0;
    carrier = 1'b0;
    #20us;
    rst_n = 1'b1;
    repeat (12) @(posedge clk);
    rf_dbm = level;
    #(phase * 1ns);
    send(value);
    #25us;
  endtask

  initial begin : run
    string trials;
    string output_name;
    int input_file;
    int output_file;
    int count;
    int fields;
    real level;
    int value;
    int phase;

    if ($value$plusargs("agreement=%s", output_name)) begin
      output_file = $fopen(output_name, "w");
      if (output_file == 0)
        $fatal(1, "dw_chain_tb: cannot write %s", output_name);
      // the burst starts half a step after a tick of the model, so that
      // the tick that sees it does not race with it
      rf_dbm = AGREEMENT_DBM;
      #(20us + TIME_STEP * 0.5e9 * 1ns);
      fork
        begin
          carrier = 1'b1;
          #(BIT_PERIOD);
          carrier = 1'b0;
        end
        for (int sample = 0; sample * 20 <= 15000; sample++) begin
          $fwrite(output_file, "%0.4e %0.6e\n", sample * 20.0e-9, quiet.amp);
          #20ns;
        end
      join
      $fclose(output_file);
      $finish;
    end

    if (!$value$plusargs("trials=%s", trials))
      $fatal(1, "dw_chain_tb: give +trials=FILE or +agreement=FILE");
    input_file = $fopen(trials, "r");
    if (input_file == 0)
      $fatal(1, "dw_chain_tb: cannot read %s", trials);

    count = 0;
    while (!$feof(input_file)) begin
      fields = $fscanf(input_file, " %f %h %d", level, value, phase);
      if (fields == -1 || fields == 0 && $feof(input_file))
        break;
      if (fields != 3)
        $fatal(1, "dw_chain_tb: garbled line %0d in %s", count + 1, trials);
      trial(level, value[7:0], phase);
      for (int index = 0; index < SEEDS; index++)
        $display("result %0d %0.1f %h %0d %0d %b %h", count, level, value[7:0], phase,
                 index + 1, wake[index], bits[index]);
      count++;
    end
    $fclose(input_file);
    $display("trials %0d", count);
    $finish;
  end

endmodule
