// Ring oscillator: band table, centring and vctrl tuning, and phase accumulation.
`timescale 1ps/1fs

module ring_model;
  localparam int BANDS = 32;               // 16 to 31 are the low range, zero where not measured
  localparam int RANGE_BANDS = 16;
  localparam int MAX_POINTS = 64;

  // FITTED TABLES
  real band_freq_hz [0:BANDS-1];           // at cen_mid and vctrl_mid_v
  int  cen_mid;
  int  cen_count;
  real cen_codes [0:MAX_POINTS-1];
  real cen_ratio [0:MAX_POINTS-1];
  real vctrl_mid_v;
  int  vctrl_count;
  real vctrl_points_v [0:MAX_POINTS-1];
  real vctrl_ratio [0:MAX_POINTS-1];

  // BENCH CONTROLS
  real scale = 1.0;                        // every band
  real jump = 1.0;                         // forced step of the centre frequency

  // STATE
  real theta = 0.0;                        // phase in cycles, c0 = cos(2 pi theta)
  real cen_norm, vctrl_norm;

  // Piecewise linear through the points, extended linearly beyond both ends.
  function automatic real table_at(input real x, input int count, input bit is_cen);
    int  k;
    real x0, x1, y0, y1;
    k = 0;
    while (k < count - 2 && x > (is_cen ? cen_codes[k + 1] : vctrl_points_v[k + 1]))
      k++;
    x0 = is_cen ? cen_codes[k] : vctrl_points_v[k];
    x1 = is_cen ? cen_codes[k + 1] : vctrl_points_v[k + 1];
    y0 = is_cen ? cen_ratio[k] : vctrl_ratio[k];
    y1 = is_cen ? cen_ratio[k + 1] : vctrl_ratio[k + 1];
    return y0 + (x - x0) * (y1 - y0) / (x1 - x0);
  endfunction

  task automatic setup();
    for (int k = 1; k < cen_count; k++)
      if (cen_codes[k] <= cen_codes[k - 1])
        $fatal(1, "model: cen_codes must rise");
    for (int k = 1; k < vctrl_count; k++)
      if (vctrl_points_v[k] <= vctrl_points_v[k - 1])
        $fatal(1, "model: vctrl_points_v must rise");
    for (int band = 0; band < RANGE_BANDS; band++)
      if (band_freq_hz[band] <= 0.0)
        $fatal(1, "model: band %0d has no frequency", band);
    for (int band = RANGE_BANDS + 1; band < BANDS; band++)
      if ((band_freq_hz[band] > 0.0) != (band_freq_hz[RANGE_BANDS] > 0.0))
        $fatal(1, "model: the low range is measured in part");
    // the band table is taken at the middle code and vctrl, so both ratios are 1 there
    cen_norm = table_at(cen_mid, cen_count, 1);
    vctrl_norm = table_at(vctrl_mid_v, vctrl_count, 0);
    if (cen_norm <= 0.0 || vctrl_norm <= 0.0)
      $fatal(1, "model: the tuning ratios are not positive at the middle code and vctrl");
  endtask

  // The centring ratio is kept from the last call while band and code stay.
  int  last_band = -1, last_cen = -1;
  real coarse_hz;
  int  segment = 0;

  function automatic real frequency(input int band, input int cen, input real vctrl);
    if (band != last_band || cen != last_cen) begin
      if (band_freq_hz[band] <= 0.0)
        $fatal(1, "model: band %0d was not measured", band);
      coarse_hz = band_freq_hz[band] * table_at(cen, cen_count, 1) / cen_norm;
      last_band = band;
      last_cen = cen;
    end
    while (segment > 0 && vctrl < vctrl_points_v[segment])
      segment--;
    while (segment < vctrl_count - 2 && vctrl > vctrl_points_v[segment + 1])
      segment++;
    return coarse_hz * scale * jump / vctrl_norm
           * (vctrl_ratio[segment] + (vctrl - vctrl_points_v[segment])
              * (vctrl_ratio[segment + 1] - vctrl_ratio[segment])
              / (vctrl_points_v[segment + 1] - vctrl_points_v[segment]));
  endfunction

  task automatic advance(input real freq_hz, input real time_s);
    theta += freq_hz * time_s;
  endtask
endmodule
