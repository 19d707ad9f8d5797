# PD regeneration ratio

The PD latches regenerate in hold with a cross-coupled pair whose fins are a ratio of the sample pair's, 0.3 in the design. We sweep the ratio at the slow corners on the detector's own testbench: the ideal data source of the specification's condition (0.25 Vppd, 30 ps edges, alternating data), ring phases from phase_buf cells and the real summer as the load (schematic).

Every figure below was written by scripts/pd_ratio.py (make pd-ratio). The linear region is the smaller of the two sides over which the PD output stays within 10% of the saturated output from a line fitted about its zero. The design ratio takes a 0.25 ps step over +/-38 ps and the other ratios a 0.5 ps step over +/-28 ps.

| corner | ratio | linear region (ps) | left / right (ps) | zero at the pins (ps) | slope (mV/ps) | saturated (mV) |
|---|---|---|---|---|---|---|
| ss_hot | 0.2 | 16.4 | 29.4 / 16.4 | +9.8 | 1.67 | 41 |
| ss_hot | 0.3 (design) | 19.6 | 34.2 / 19.6 | +4.6 | 1.92 | 58 |
| ss_hot | 0.4 | 15.5 | 15.5 / 17.5 | -0.2 | 2.18 | 51 |
| ss_cold | 0.2 | 9.0 | 9.0 / 9.3 | -10.0 | 2.63 | 39 |
| ss_cold | 0.3 (design) | 9.9 | 17.8 / 9.9 | -12.0 | 4.16 | 75 |
| ss_cold | 0.4 | 5.0 | 5.0 / 8.2 | -14.0 | 5.75 | 65 |
