// Real-number model of the second-order modulator loop, one update a clock period.
`timescale 1ns / 100fs

module dsm_model (
  input  logic       clk,    // phase 1 while high, phase 2 while low
  input  real        vin,    // differential input, V
  input  logic       short,  // sampled input shorted
  input  logic [5:0] trim,
  input  logic       chop,   // CHOP, ota1 chopped while high
  output logic       dout    // decided at the rising edge, held through phase 2
);

  // BLOCK PARAMETERS
  // Each is read from a plusarg of the same name; the defaults are the ideal loop.
  real a1     = 0.25;        // Cs1/Ci1
  real a2     = 0.25;        // (Cs2a + Cs2b)/Ci2
  real b2     = 0.125;       // Cs2b/Ci2
  real at1    = 0.0;         // trim array on Cs1's top plates, over Ci1
  real cp1    = 0.0;         // parasitic on int1's summing node, over Ci1
  real cp2    = 0.0;         // parasitic on int2's summing node, over Ci2
  real gain1  = 1.0e9;       // ota1 DC gain, V/V
  real gain2  = 1.0e9;       // ota2 DC gain, V/V
  real vref   = 0.6;         // full scale, differential, V
  real swing1 = 0.7;         // int1 output limit, differential, V
  real swing2 = 0.7;         // int2 output limit, differential, V
  real sr     = 1.0e12;      // int1 slew rate, differential, V/s
  real tau    = 1.0e-12;     // int1 linear settling time constant, s
  real tset   = 180.0e-9;    // int1 settling window, s
  real cs1    = 2.0e-12;     // Cs1, F
  real ctrim  = 0.0;         // whole trim array on one side, F
  real temp   = 27.0;        // C
  real thermal_uv = 0.0;     // ota1 thermal noise in band at the input, uV rms
  real flicker_uv = 0.0;     // ota1 flicker noise 10 Hz to 10 kHz at the input, uV rms
  real ktc_on = 1.0;         // 0 turns the sampled kT/C noise off
  real sampled_uv = -1.0;    // sampled noise in band at the input, uV rms; below 0 takes 8kT/Cs1
  real osr    = 128.0;
  real fs     = 2.56e6;
  real offset_mv  = 0.0;     // input-referred offset of int1
  real qoffset_mv = 0.0;     // quantizer offset at int2's output
  real trim_lsb_mv = 0.5;    // ideal trim step, used without a table
  real chop_residual_uv = 0.0; // offset left by the choppers' charge injection, uV
  real toggle_loss = 1.0e-3; // part of int1's output lost at each chopper toggle
  integer seed = 1;

  real    trim_mv [0:63];    // trim at the input for each code, mV

  // NOISE
  localparam int    FLICKER_SECTIONS = 11;   // corners 1 Hz to 100 kHz, two a decade
  localparam real   BOLTZMANN = 1.380649e-23;
  localparam real   PI = 3.14159265358979;
  real flicker_rho   [0:FLICKER_SECTIONS-1];
  real flicker_state [0:FLICKER_SECTIONS-1];
  real flicker_scale;
  real ktc_sigma;
  real thermal_sigma;

  // LOOP STATE
  real v1, v2;               // integrator outputs, differential, V
  real v1_peak, v2_peak;
  real p1, g1, p2, g2;       // integrator pole and gain with finite OTA gain

  function automatic real gauss();
    gauss = $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  function automatic real limit(input real value, input real bound);
    limit = (value > bound) ? bound : ((value < -bound) ? -bound : value);
  endfunction

  // SLEW, THEN LINEAR SETTLING
  // A step within sr*tau settles linearly over the whole window. A larger step slews until
  // sr*tau is left, then settles linearly for the rest of the window.
  function automatic real settle(input real start, input real target);
    real step, linear, tslew, error;
    step   = target - start;
    linear = sr * tau;
    if ((step < 0.0 ? -step : step) <= linear) begin
      error = step * $exp(-tset / tau);
    end else begin
      tslew = ((step < 0.0 ? -step : step) - linear) / sr;
      if (tslew >= tset)
        error = step - (step < 0.0 ? -sr * tset : sr * tset);
      else
        error = (step < 0.0 ? -linear : linear) * $exp(-(tset - tslew) / tau);
    end
    settle = target - error;
  endfunction

  // PARAMETERS
  string trim_file;
  integer fd, code, count;
  real value, band_power;

  initial begin
    void'($value$plusargs("a1=%f", a1));
    void'($value$plusargs("a2=%f", a2));
    void'($value$plusargs("b2=%f", b2));
    void'($value$plusargs("at1=%f", at1));
    void'($value$plusargs("cp1=%f", cp1));
    void'($value$plusargs("cp2=%f", cp2));
    void'($value$plusargs("gain1=%f", gain1));
    void'($value$plusargs("gain2=%f", gain2));
    void'($value$plusargs("vref=%f", vref));
    void'($value$plusargs("swing1=%f", swing1));
    void'($value$plusargs("swing2=%f", swing2));
    void'($value$plusargs("sr=%f", sr));
    void'($value$plusargs("tau=%f", tau));
    void'($value$plusargs("tset=%f", tset));
    void'($value$plusargs("cs1=%f", cs1));
    void'($value$plusargs("ctrim=%f", ctrim));
    void'($value$plusargs("temp=%f", temp));
    void'($value$plusargs("thermal_uv=%f", thermal_uv));
    void'($value$plusargs("flicker_uv=%f", flicker_uv));
    void'($value$plusargs("ktc_on=%f", ktc_on));
    void'($value$plusargs("sampled_uv=%f", sampled_uv));
    void'($value$plusargs("osr=%f", osr));
    void'($value$plusargs("fs=%f", fs));
    void'($value$plusargs("offset_mv=%f", offset_mv));
    void'($value$plusargs("qoffset_mv=%f", qoffset_mv));
    void'($value$plusargs("trim_lsb_mv=%f", trim_lsb_mv));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("chop_residual_uv=%f", chop_residual_uv));
    void'($value$plusargs("toggle_loss=%f", toggle_loss));

    // trim table: one "code value_mV" line for each code, else the ideal steps
    for (code = 0; code < 64; code++)
      trim_mv[code] = (code - 32) * trim_lsb_mv;
    if ($value$plusargs("trim_table=%s", trim_file)) begin
      fd = $fopen(trim_file, "r");
      if (fd == 0) begin
        $display("error: no trim table %s", trim_file);
        $fatal(1);
      end
      for (int line = 0; line < 64; line++) begin
        count = $fscanf(fd, "%d %f\n", code, value);
        if (count != 2 || code < 0 || code > 63) begin
          $display("error: trim table %s, line %0d unread", trim_file, line + 1);
          $fatal(1);
        end
        trim_mv[code] = value;
      end
      $fclose(fd);
    end

    // Finite gain: charge balance on each summing node with the output at -vout/A.
    p1 = (1.0 + (1.0 + cp1) / gain1) / (1.0 + (1.0 + cp1 + a1 + at1) / gain1);
    g1 = 1.0 / (1.0 + (1.0 + cp1 + a1 + at1) / gain1);
    p2 = (1.0 + (1.0 + cp2) / gain2) / (1.0 + (1.0 + cp2 + a2) / gain2);
    g2 = 1.0 / (1.0 + (1.0 + cp2 + a2) / gain2);

    // Sampled noise of Cs1 and the trim array: the model bench's .noise estimate, spread from DC
    // to fs/2 like the OTA's, or else the bound of 8kT/Cs1 a sample at the input with the trim
    // array's charge added on Cs1's top plates.
    if (sampled_uv >= 0.0)
      ktc_sigma = ktc_on * sampled_uv * 1.0e-6 * $sqrt(osr);
    else
      ktc_sigma = ktc_on * $sqrt(8.0 * BOLTZMANN * (temp + 273.15) * (cs1 + ctrim)) / cs1;

    // White OTA noise spread from DC to fs/2, of which 1/osr lies in band.
    thermal_sigma = thermal_uv * 1.0e-6 * $sqrt(osr);

    // Flicker: first-order sections of unit variance, scaled to the in-band target.
    band_power = 0.0;
    for (int k = 0; k < FLICKER_SECTIONS; k++) begin
      real corner;
      corner = 10.0 ** (k / 2.0);
      flicker_rho[k]   = $exp(-2.0 * PI * corner / fs);
      flicker_state[k] = 0.0;
      band_power += (2.0 / PI) * ($atan(1.0e4 / corner) - $atan(10.0 / corner));
    end
    flicker_scale = flicker_uv * 1.0e-6 / $sqrt(band_power);

    v1 = 0.0;
    v2 = 0.0;
    v1_peak = 0.0;
    v2_peak = 0.0;
    dout = 1'b0;
  end

  // FLICKER OF ONE SAMPLE
  function automatic real flicker_noise();
    real flicker;
    flicker = 0.0;
    for (int k = 0; k < FLICKER_SECTIONS; k++) begin
      flicker_state[k] = flicker_rho[k] * flicker_state[k]
                       + $sqrt(1.0 - flicker_rho[k] * flicker_rho[k]) * gauss();
      flicker += flicker_state[k];
    end
    flicker_noise = flicker_scale * flicker;
  endfunction

  // ONE CLOCK PERIOD
  // The quantizer decides on int2's held output as phase 1 starts. Cs1 samples the input and
  // Cs2a, Cs2b sample int1's held output in phase 1, and both integrators take their charge in
  // phase 2, with D setting the reference on Cs1 and Cs2b.
  localparam int CHOP_HALF = 32;   // cycles between chopper toggles
  real sample1, sample2, feedback, target1, amplifier;
  logic decision;
  logic chop_phase = 1'b0;
  int   chop_count = 0;

  always @(posedge clk) begin
    decision = (v2 + qoffset_mv * 1.0e-3) > 0.0;
    dout <= decision;
    feedback = decision ? vref : -vref;

    // CHOPPER PHASE
    // As in clkgen, CHOP low holds the counter and the phase, so the first toggle comes at the
    // 32nd rising edge with CHOP high. Each toggle takes toggle_loss of int1's held output
    // before int2 samples it.
    if (!chop) begin
      chop_count = 0;
      chop_phase = 1'b0;
    end else if (chop_count == CHOP_HALF - 1) begin
      chop_count = 0;
      chop_phase = ~chop_phase;
      v1 = (1.0 - toggle_loss) * v1;
    end else begin
      chop_count = chop_count + 1;
    end

    // ota1's offset and flicker sit between the choppers, so in chop mode they leave the
    // integrator with the sign of the chopper phase, and only the injection residual stays.
    amplifier = offset_mv * 1.0e-3 + flicker_noise();
    if (chop)
      amplifier = (chop_phase ? -amplifier : amplifier) + chop_residual_uv * 1.0e-6;
    sample1 = (short ? 0.0 : vin) + trim_mv[trim] * 1.0e-3 + amplifier
            + ktc_sigma * gauss() + thermal_sigma * gauss();
    sample2 = v1;

    target1 = p1 * v1 + g1 * a1 * (sample1 - feedback);
    v1 = limit(settle(v1, target1), swing1);
    v2 = limit(p2 * v2 + g2 * (a2 * sample2 - b2 * feedback), swing2);

    if ((v1 < 0.0 ? -v1 : v1) > v1_peak) v1_peak = (v1 < 0.0 ? -v1 : v1);
    if ((v2 < 0.0 ? -v2 : v2) > v2_peak) v2_peak = (v2 < 0.0 ? -v2 : v2);
  end

endmodule
