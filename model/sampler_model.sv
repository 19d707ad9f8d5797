// Half-rate data samplers, timed from the c90 crossings.
`timescale 1ps/1fs

module sampler_model;
  // FITTED VALUES
  real offset_v;
  real even_s;                             // after a falling c90 crossing, even sampler on c0 rise
  real odd_s;                              // after a rising c90 crossing, odd sampler on c0 fall

  // BENCH CONTROLS
  real skew_ui = 0.0;
  real jitter_ui = 0.0;                    // rms, on every instant
  real noise_v = 0.0;                      // rms, at every decision
  int  seed = 2;

  function automatic real instant(input real crossing_s, input bit even, input real ui_s);
    real t;
    t = crossing_s + (even ? even_s : odd_s) + skew_ui * ui_s;
    if (jitter_ui > 0.0)
      t += jitter_ui * ui_s * $dist_normal(seed, 0, 1000000) * 1.0e-6;
    return t;
  endfunction

  function automatic bit decide(input real level_v);
    if (noise_v > 0.0)
      level_v += noise_v * $dist_normal(seed, 0, 1000000) * 1.0e-6;
    return level_v - offset_v > 0.0;
  endfunction
endmodule
