`timescale 1ns / 1ps

module dw_chain #(
  // defaults: figures of the model bench at tt with the core extracted
  // (signoff sim signoff/dogwatch.toml model --corner tt)
  parameter real SOURCE_OHM = 50.0,
  parameter real MATCH_GAIN = 6.976,      // RFIN peak over the source's open-circuit peak
  parameter real DET_GAIN   = 4.889,      // k of DETP - DETN = k A^2, 1/V
  parameter real DET_KNEE   = 0.1176,     // A where the square law has fallen by 1/sqrt(2), V
  parameter real DET_TAU    = 130.5e-9,   // detector output pole, s
  parameter real STAGE_GAIN = 10.05,
  parameter real HP_CORNER  = 0.0808,     // Hz, a bound: a 2 ms hold showed no droop
  parameter real STAGE_TAU  = 0.5735e-6,  // linear settling, s
  parameter real SLEW_UP    = 0.6068e6,   // V/s
  parameter real SLEW_DOWN  = 2.135e6,    // V/s
  parameter real AMP_MAX    = 1.900,      // largest swing of AMP above its rest, V
  parameter real TRIP       = 6.704e-3,   // rising trip point above the rest of AMP, V
  parameter real HYSTERESIS = 3.009e-3,   // V
  parameter real DELAY_RISE = 0.4433e-6,  // AMP crossing up to RX_N falling, s
  parameter real DELAY_FALL = 1.078e-6,   // AMP crossing down to RX_N rising, s
  parameter real PSR_DB     = 34.5,       // VBAT to the comparator input
  parameter real NOISE_RMS  = 0.941e-3,   // at AMP, an estimate from .noise, V
  parameter real TIME_STEP  = 20e-9,      // s
  parameter int  SEED       = 1
) (
  input  real  rf_dbm,   // available power of the 50 ohm source while the carrier is on, dBm
  input  logic carrier,  // OOK envelope, 1 while the carrier is on
  input  real  ripple,   // VBAT minus its DC level, V
  output logic rx_n
);

  // state, every voltage against its rest
  real rfin = 0.0;        // carrier peak at RFIN
  real det = 0.0;         // DETP - DETN
  real baseline = 0.0;    // what the AC coupling has taken out of det
  real amp = 0.0;         // AMP
  real noise = 0.0;       // noise at AMP
  real comparator_in = 0.0;
  logic tripped = 1'b0;
  int seed = SEED;

  initial rx_n = 1'b1;

  // carrier peak at RFIN: the source's open-circuit peak for its
  // available power, through the L-match
  function automatic real carrier_peak(input real dbm);
    real power;
    power = 1.0e-3 * 10.0 ** (dbm / 10.0);
    return MATCH_GAIN * 2.0 * $sqrt(2.0 * SOURCE_OHM * power);
  endfunction

  // square law, compressed at large amplitude
  function automatic real detector(input real peak);
    return DET_GAIN * peak * peak / $sqrt(1.0 + (peak / DET_KNEE) ** 2);
  endfunction

  function automatic real clamp(input real value, input real low, input real high);
    return value < low ? low : (value > high ? high : value);
  endfunction

  // zero-mean, unit-variance sample from the seeded sequence
  function automatic real gaussian();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  localparam real PI = 3.14159265358979;
  localparam real DET_DECAY   = $exp(-TIME_STEP / DET_TAU);
  localparam real HP_DECAY    = $exp(-TIME_STEP * 2.0 * PI * HP_CORNER);
  localparam real STAGE_DECAY = $exp(-TIME_STEP / STAGE_TAU);
  localparam real PSR_GAIN    = 10.0 ** (-PSR_DB / 20.0);

  always begin
    real target;
    real step;
    #(TIME_STEP * 1.0e9);

    rfin = carrier ? carrier_peak(rf_dbm) : 0.0;
    det = detector(rfin) + (det - detector(rfin)) * DET_DECAY;
    // The AC coupling is linear. The pseudo-resistors' fast recovery after a
    // strong carrier is not modelled, so a -20 dBm burst leaves the baseline
    // off for seconds here, unlike the transistors' overload row.
    baseline = det + (baseline - det) * HP_DECAY;

    // linear settling, limited by the slew rates and the output swing
    target = STAGE_GAIN * (det - baseline);
    step = (target - amp) * (1.0 - STAGE_DECAY);
    amp = amp + clamp(step, -SLEW_DOWN * TIME_STEP, SLEW_UP * TIME_STEP);
    if (amp > AMP_MAX)
      amp = AMP_MAX;

    // The noise is white noise through the stage's own settling pole,
    // scaled to the rms of the .noise estimate.
    noise = noise * STAGE_DECAY + NOISE_RMS * $sqrt(1.0 - STAGE_DECAY ** 2) * gaussian();

    comparator_in = amp + noise + PSR_GAIN * ripple;
    if (!tripped && comparator_in > TRIP) begin
      tripped = 1'b1;
      rx_n <= #(DELAY_RISE * 1.0e9) 1'b0;
    end else if (tripped && comparator_in < TRIP - HYSTERESIS) begin
      tripped = 1'b0;
      rx_n <= #(DELAY_FALL * 1.0e9) 1'b1;
    end
  end

endmodule
