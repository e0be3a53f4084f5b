# Crossings

This file is written by scripts/crossings.py (`make crossings`). Do not edit it by hand.

Each block's shortest bench was run once at the corners where the specification's ranges cross.
The corners are defined in benches/crossings.toml: ss_cold (ss, 1.62 V, -20 C, R and C high),
ff_hot_low (ff, 1.62 V, 85 C, R and C low), ss_hot (ss, 1.62 V, 85 C, R and C high), ss_rc_low
(ss, 1.62 V, -20 C, R and C low), ff_rc_high (ff, 1.98 V, 85 C, R and C high), sf_cold and fs_cold
(1.62 V, -20 C, nominal R and C, for the latches and the clock logic). int1 is simulated from its
extracted layout, every other block as a schematic. A figure with a row is judged against it.

The runs were made with signoff sim, up to five at a time on a machine shared with other runs, on the circuit and layout of the commit that holds this file, int1_settle at reltol 1e-4.

## int1_loop: ota1 and bias, stability in both phases

| corner | figure | value | row | verdict |
|---|---|---|---|---|
| ss_cold | pm_deg | 68.83 | pm_ota1 | meets |
| ss_cold | pm_deg | 81.32 | pm_ota1 | meets |
| ss_cold | cm_pm_deg | 96.46 | pm_cm1 | meets |
| ss_cold | cm_pm_deg | 96.28 | pm_cm1 | meets |
| ff_hot_low | pm_deg | 65.78 | pm_ota1 | meets |
| ff_hot_low | pm_deg | 74.92 | pm_ota1 | meets |
| ff_hot_low | cm_pm_deg | 101 | pm_cm1 | meets |
| ff_hot_low | cm_pm_deg | 100.6 | pm_cm1 | meets |
| ss_hot | pm_deg | 68.88 | pm_ota1 | meets |
| ss_hot | pm_deg | 80.84 | pm_ota1 | meets |
| ss_hot | cm_pm_deg | 98.5 | pm_cm1 | meets |
| ss_hot | cm_pm_deg | 97.79 | pm_cm1 | meets |
| ss_rc_low | pm_deg | 63.52 | pm_ota1 | meets |
| ss_rc_low | pm_deg | 74.33 | pm_ota1 | meets |
| ss_rc_low | cm_pm_deg | 100.5 | pm_cm1 | meets |
| ss_rc_low | cm_pm_deg | 99.84 | pm_cm1 | meets |
| ff_rc_high | pm_deg | 70.44 | pm_ota1 | meets |
| ff_rc_high | pm_deg | 80.91 | pm_ota1 | meets |
| ff_rc_high | cm_pm_deg | 96.54 | pm_cm1 | meets |
| ff_rc_high | cm_pm_deg | 96.17 | pm_cm1 | meets |

Command, for each corner:

```
signoff sim benches/crossings.toml int1_loop --corner CORNER
```

## int2_loop: ota2 and bias, stability in both phases

| corner | figure | value | row | verdict |
|---|---|---|---|---|
| ss_cold | pm_deg | 69.97 | pm_ota2 | meets |
| ss_cold | pm_deg | 85.58 | pm_ota2 | meets |
| ss_cold | cm_pm_deg | 94.3 | pm_cm2 | meets |
| ss_cold | cm_pm_deg | 94.88 | pm_cm2 | meets |
| ff_hot_low | pm_deg | 66.04 | pm_ota2 | meets |
| ff_hot_low | pm_deg | 78.85 | pm_ota2 | meets |
| ff_hot_low | cm_pm_deg | 101.4 | pm_cm2 | meets |
| ff_hot_low | cm_pm_deg | 102.4 | pm_cm2 | meets |
| ss_hot | pm_deg | 69.38 | pm_ota2 | meets |
| ss_hot | pm_deg | 84.52 | pm_ota2 | meets |
| ss_hot | cm_pm_deg | 100.4 | pm_cm2 | meets |
| ss_hot | cm_pm_deg | 100.3 | pm_cm2 | meets |
| ss_rc_low | pm_deg | 65.01 | pm_ota2 | meets |
| ss_rc_low | pm_deg | 79.59 | pm_ota2 | meets |
| ss_rc_low | cm_pm_deg | 97.53 | pm_cm2 | meets |
| ss_rc_low | cm_pm_deg | 98.49 | pm_cm2 | meets |
| ff_rc_high | pm_deg | 69.89 | pm_ota2 | meets |
| ff_rc_high | pm_deg | 83.61 | pm_ota2 | meets |
| ff_rc_high | cm_pm_deg | 97.04 | pm_cm2 | meets |
| ff_rc_high | cm_pm_deg | 97.06 | pm_cm2 | meets |

Command, for each corner:

```
signoff sim benches/crossings.toml int2_loop --corner CORNER
```

## quant_delay: quantizer decision

| corner | figure | value | row | verdict |
|---|---|---|---|---|
| ss_cold | t_ns | 0.9542 | tdecide | meets |
| ss_cold | t_ns | 0.9547 | tdecide | meets |
| ss_cold | t_clk_ns | 12.12 |  |  |
| ss_cold | t_clk_ns | 12.12 |  |  |
| ss_cold | iquant_ua | 0.5119 |  |  |
| ff_hot_low | t_ns | 0.7407 | tdecide | meets |
| ff_hot_low | t_ns | 0.7405 | tdecide | meets |
| ff_hot_low | t_clk_ns | 9.613 |  |  |
| ff_hot_low | t_clk_ns | 9.613 |  |  |
| ff_hot_low | iquant_ua | 2.017 |  |  |
| ss_hot | t_ns | 1.011 | tdecide | meets |
| ss_hot | t_ns | 1.011 | tdecide | meets |
| ss_hot | t_clk_ns | 13.99 |  |  |
| ss_hot | t_clk_ns | 13.99 |  |  |
| ss_hot | iquant_ua | 0.6043 |  |  |
| ss_rc_low | t_ns | 0.9542 | tdecide | meets |
| ss_rc_low | t_ns | 0.9547 | tdecide | meets |
| ss_rc_low | t_clk_ns | 12.12 |  |  |
| ss_rc_low | t_clk_ns | 12.12 |  |  |
| ss_rc_low | iquant_ua | 0.5119 |  |  |
| ff_rc_high | t_ns | 0.6028 | tdecide | meets |
| ff_rc_high | t_ns | 0.6025 | tdecide | meets |
| ff_rc_high | t_clk_ns | 7.572 |  |  |
| ff_rc_high | t_clk_ns | 7.572 |  |  |
| ff_rc_high | iquant_ua | 2.512 |  |  |
| sf_cold | t_ns | 0.8224 | tdecide | meets |
| sf_cold | t_ns | 0.8228 | tdecide | meets |
| sf_cold | t_clk_ns | 9.958 |  |  |
| sf_cold | t_clk_ns | 9.958 |  |  |
| sf_cold | iquant_ua | 0.5137 |  |  |
| fs_cold | t_ns | 0.8788 | tdecide | meets |
| fs_cold | t_ns | 0.8792 | tdecide | meets |
| fs_cold | t_clk_ns | 9.838 |  |  |
| fs_cold | t_clk_ns | 9.839 |  |  |
| fs_cold | iquant_ua | 0.5995 |  |  |

Command, for each corner:

```
signoff sim benches/crossings.toml quant_delay --corner CORNER
```

## quant_compare: dual strong-arm against the plain strong-arm

| corner | figure | value | row | verdict |
|---|---|---|---|---|
| ss_cold | dual_1mv_ns | 0.8152 |  |  |
| ss_cold | plain_1mv_ns | 0.8729 |  |  |
| ss_cold | lead_1mv_ns | 0.05769 | quant_vs_plain_1mv | meets |
| ss_cold | dual_10uv_ns | 1.176 |  |  |
| ss_cold | plain_10uv_ns | 1.406 |  |  |
| ss_cold | lead_10uv_ns | 0.2298 | quant_vs_plain_10uv | meets |
| ss_cold | dual_ns | 1.016 |  |  |
| ss_cold | plain_ns | 1.118 |  |  |
| ss_cold | lead_ns | 0.1016 |  |  |
| ff_hot_low | dual_1mv_ns | 0.6448 |  |  |
| ff_hot_low | plain_1mv_ns | 0.582 |  |  |
| ff_hot_low | lead_1mv_ns | -0.06276 | quant_vs_plain_1mv | misses |
| ff_hot_low | dual_10uv_ns | 0.766 |  |  |
| ff_hot_low | plain_10uv_ns | 0.7106 |  |  |
| ff_hot_low | lead_10uv_ns | -0.05539 | quant_vs_plain_10uv | misses |
| ff_hot_low | dual_ns | 0.7245 |  |  |
| ff_hot_low | plain_ns | 0.6458 |  |  |
| ff_hot_low | lead_ns | -0.07866 |  |  |
| ss_hot | dual_1mv_ns | 0.8806 |  |  |
| ss_hot | plain_1mv_ns | 0.811 |  |  |
| ss_hot | lead_1mv_ns | -0.06961 | quant_vs_plain_1mv | misses |
| ss_hot | dual_10uv_ns | 1.124 |  |  |
| ss_hot | plain_10uv_ns | 1.025 |  |  |
| ss_hot | lead_10uv_ns | -0.09936 | quant_vs_plain_10uv | misses |
| ss_hot | dual_ns | 1.02 |  |  |
| ss_hot | plain_ns | 0.9171 |  |  |
| ss_hot | lead_ns | -0.1027 |  |  |
| ss_rc_low | dual_1mv_ns | 0.8152 |  |  |
| ss_rc_low | plain_1mv_ns | 0.8729 |  |  |
| ss_rc_low | lead_1mv_ns | 0.05769 | quant_vs_plain_1mv | meets |
| ss_rc_low | dual_10uv_ns | 1.176 |  |  |
| ss_rc_low | plain_10uv_ns | 1.406 |  |  |
| ss_rc_low | lead_10uv_ns | 0.2298 | quant_vs_plain_10uv | meets |
| ss_rc_low | dual_ns | 1.016 |  |  |
| ss_rc_low | plain_ns | 1.118 |  |  |
| ss_rc_low | lead_ns | 0.1016 |  |  |
| ff_rc_high | dual_1mv_ns | 0.5322 |  |  |
| ff_rc_high | plain_1mv_ns | 0.4953 |  |  |
| ff_rc_high | lead_1mv_ns | -0.03691 | quant_vs_plain_1mv | misses |
| ff_rc_high | dual_10uv_ns | 0.6289 |  |  |
| ff_rc_high | plain_10uv_ns | 0.5841 |  |  |
| ff_rc_high | lead_10uv_ns | -0.04471 | quant_vs_plain_10uv | misses |
| ff_rc_high | dual_ns | 0.5947 |  |  |
| ff_rc_high | plain_ns | 0.5391 |  |  |
| ff_rc_high | lead_ns | -0.05558 |  |  |
| sf_cold | dual_1mv_ns | 0.69 |  |  |
| sf_cold | plain_1mv_ns | 0.72 |  |  |
| sf_cold | lead_1mv_ns | 0.03003 | quant_vs_plain_1mv | meets |
| sf_cold | dual_10uv_ns | 0.9404 |  |  |
| sf_cold | plain_10uv_ns | 1.063 |  |  |
| sf_cold | lead_10uv_ns | 0.1229 | quant_vs_plain_10uv | meets |
| sf_cold | dual_ns | 0.8377 |  |  |
| sf_cold | plain_ns | 0.8847 |  |  |
| sf_cold | lead_ns | 0.04706 |  |  |
| fs_cold | dual_1mv_ns | 0.7718 |  |  |
| fs_cold | plain_1mv_ns | 0.7637 |  |  |
| fs_cold | lead_1mv_ns | -0.008091 | quant_vs_plain_1mv | misses |
| fs_cold | dual_10uv_ns | 0.9574 |  |  |
| fs_cold | plain_10uv_ns | 1.021 |  |  |
| fs_cold | lead_10uv_ns | 0.06382 | quant_vs_plain_10uv | meets |
| fs_cold | dual_ns | 0.8783 |  |  |
| fs_cold | plain_ns | 0.8896 |  |  |
| fs_cold | lead_ns | 0.01131 |  |  |

Command, for each corner:

```
signoff sim benches/crossings.toml quant_compare --corner CORNER
```

## clkgen_check: phase non-overlap and early-phase lead

| corner | figure | value | row | verdict |
|---|---|---|---|---|
| ss_cold | nonoverlap_ns | 7.431 |  |  |
| ss_cold | lead_ns | 2.067 |  |  |
| ss_cold | lead_ns | 1.887 |  |  |
| ss_cold | nonoverlap_ns | 7.47 |  |  |
| ss_cold | lead_ns | 2.066 |  |  |
| ss_cold | lead_ns | 1.883 |  |  |
| ss_cold | nonoverlap_ns | 7.438 |  |  |
| ss_cold | lead_ns | 2.06 |  |  |
| ss_cold | lead_ns | 1.873 |  |  |
| ss_cold | nonoverlap_ns | 7.469 |  |  |
| ss_cold | lead_ns | 2.066 |  |  |
| ss_cold | chop_nonoverlap_ns | 0.469 |  |  |
| ss_cold | chop_after_p2_ns | 1.328 |  |  |
| ss_cold | chop_before_p1e_ns | 5.709 |  |  |
| ss_cold | toggle_hold_ns | 0.9768 | toggle_hold | meets |
| ss_cold | chop_nonoverlap_ns | 0.459 |  |  |
| ss_cold | chop_after_p2_ns | 1.313 |  |  |
| ss_cold | chop_before_p1e_ns | 5.734 |  |  |
| ss_cold | toggle_hold_ns | 1.273 | toggle_hold | meets |
| ss_cold | pd_phase_max_v | 7.45e-05 |  |  |
| ss_cold | pd_complement_min_v | 1.62 |  |  |
| ss_cold | clkgen_pd_ua | 0.05837 |  |  |
| ss_cold | clkgen_ua | 18.27 |  |  |
| ss_cold | quant_ua | 0.6312 |  |  |
| ff_hot_low | nonoverlap_ns | 5.986 |  |  |
| ff_hot_low | lead_ns | 1.671 |  |  |
| ff_hot_low | lead_ns | 1.538 |  |  |
| ff_hot_low | nonoverlap_ns | 6.013 |  |  |
| ff_hot_low | lead_ns | 1.676 |  |  |
| ff_hot_low | lead_ns | 1.544 |  |  |
| ff_hot_low | nonoverlap_ns | 5.986 |  |  |
| ff_hot_low | lead_ns | 1.673 |  |  |
| ff_hot_low | lead_ns | 1.541 |  |  |
| ff_hot_low | nonoverlap_ns | 6.014 |  |  |
| ff_hot_low | lead_ns | 1.676 |  |  |
| ff_hot_low | lead_ns | 1.545 |  |  |
| ff_hot_low | chop_nonoverlap_ns | 0.2969 |  |  |
| ff_hot_low | chop_after_p2_ns | 0.9429 |  |  |
| ff_hot_low | chop_before_p1e_ns | 4.804 |  |  |
| ff_hot_low | toggle_hold_ns | 0.7779 | toggle_hold | meets |
| ff_hot_low | chop_nonoverlap_ns | 0.291 |  |  |
| ff_hot_low | chop_after_p2_ns | 0.929 |  |  |
| ff_hot_low | chop_before_p1e_ns | 4.824 |  |  |
| ff_hot_low | toggle_hold_ns | 0.985 | toggle_hold | meets |
| ff_hot_low | pd_phase_max_v | 0.0002626 |  |  |
| ff_hot_low | pd_complement_min_v | 1.62 |  |  |
| ff_hot_low | clkgen_pd_ua | 2.468 |  |  |
| ff_hot_low | clkgen_ua | 21.39 |  |  |
| ff_hot_low | quant_ua | 2.118 |  |  |
| ss_hot | nonoverlap_ns | 8.862 |  |  |
| ss_hot | lead_ns | 2.486 |  |  |
| ss_hot | lead_ns | 2.313 |  |  |
| ss_hot | nonoverlap_ns | 8.887 |  |  |
| ss_hot | lead_ns | 2.474 |  |  |
| ss_hot | lead_ns | 2.3 |  |  |
| ss_hot | nonoverlap_ns | 8.862 |  |  |
| ss_hot | lead_ns | 2.487 |  |  |
| ss_hot | lead_ns | 2.313 |  |  |
| ss_hot | nonoverlap_ns | 8.889 |  |  |
| ss_hot | lead_ns | 2.474 |  |  |
| ss_hot | lead_ns | 2.3 |  |  |
| ss_hot | chop_nonoverlap_ns | 0.4745 |  |  |
| ss_hot | chop_after_p2_ns | 1.239 |  |  |
| ss_hot | chop_before_p1e_ns | 7.216 |  |  |
| ss_hot | toggle_hold_ns | 1.08 | toggle_hold | meets |
| ss_hot | chop_nonoverlap_ns | 0.468 |  |  |
| ss_hot | chop_after_p2_ns | 1.228 |  |  |
| ss_hot | chop_before_p1e_ns | 7.235 |  |  |
| ss_hot | toggle_hold_ns | 1.261 | toggle_hold | meets |
| ss_hot | pd_phase_max_v | 0.0001032 |  |  |
| ss_hot | pd_complement_min_v | 1.62 |  |  |
| ss_hot | clkgen_pd_ua | 0.09309 |  |  |
| ss_hot | clkgen_ua | 18.64 |  |  |
| ss_hot | quant_ua | 0.724 |  |  |
| ss_rc_low | nonoverlap_ns | 7.431 |  |  |
| ss_rc_low | lead_ns | 2.067 |  |  |
| ss_rc_low | lead_ns | 1.887 |  |  |
| ss_rc_low | nonoverlap_ns | 7.47 |  |  |
| ss_rc_low | lead_ns | 2.066 |  |  |
| ss_rc_low | lead_ns | 1.883 |  |  |
| ss_rc_low | nonoverlap_ns | 7.438 |  |  |
| ss_rc_low | lead_ns | 2.06 |  |  |
| ss_rc_low | lead_ns | 1.873 |  |  |
| ss_rc_low | nonoverlap_ns | 7.469 |  |  |
| ss_rc_low | lead_ns | 2.066 |  |  |
| ss_rc_low | chop_nonoverlap_ns | 0.469 |  |  |
| ss_rc_low | chop_after_p2_ns | 1.328 |  |  |
| ss_rc_low | chop_before_p1e_ns | 5.709 |  |  |
| ss_rc_low | toggle_hold_ns | 0.9768 | toggle_hold | meets |
| ss_rc_low | chop_nonoverlap_ns | 0.459 |  |  |
| ss_rc_low | chop_after_p2_ns | 1.313 |  |  |
| ss_rc_low | chop_before_p1e_ns | 5.734 |  |  |
| ss_rc_low | toggle_hold_ns | 1.273 | toggle_hold | meets |
| ss_rc_low | pd_phase_max_v | 7.45e-05 |  |  |
| ss_rc_low | pd_complement_min_v | 1.62 |  |  |
| ss_rc_low | clkgen_pd_ua | 0.05837 |  |  |
| ss_rc_low | clkgen_ua | 18.27 |  |  |
| ss_rc_low | quant_ua | 0.6312 |  |  |
| ff_rc_high | nonoverlap_ns | 4.739 |  |  |
| ff_rc_high | lead_ns | 1.317 |  |  |
| ff_rc_high | lead_ns | 1.216 |  |  |
| ff_rc_high | nonoverlap_ns | 4.76 |  |  |
| ff_rc_high | lead_ns | 1.298 |  |  |
| ff_rc_high | lead_ns | 1.197 |  |  |
| ff_rc_high | nonoverlap_ns | 4.744 |  |  |
| ff_rc_high | lead_ns | 1.291 |  |  |
| ff_rc_high | lead_ns | 1.197 |  |  |
| ff_rc_high | nonoverlap_ns | 4.763 |  |  |
| ff_rc_high | lead_ns | 1.298 |  |  |
| ff_rc_high | chop_nonoverlap_ns | 0.2376 |  |  |
| ff_rc_high | chop_after_p2_ns | 0.7065 |  |  |
| ff_rc_high | chop_before_p1e_ns | 3.842 |  |  |
| ff_rc_high | toggle_hold_ns | 0.5652 | toggle_hold | meets |
| ff_rc_high | chop_nonoverlap_ns | 0.232 |  |  |
| ff_rc_high | chop_after_p2_ns | 0.686 |  |  |
| ff_rc_high | chop_before_p1e_ns | 3.871 |  |  |
| ff_rc_high | toggle_hold_ns | 0.668 | toggle_hold | meets |
| ff_rc_high | pd_phase_max_v | 0.0005993 |  |  |
| ff_rc_high | pd_complement_min_v | 1.98 |  |  |
| ff_rc_high | clkgen_pd_ua | 5.284 |  |  |
| ff_rc_high | clkgen_ua | 29.21 |  |  |
| ff_rc_high | quant_ua | 2.647 |  |  |
| sf_cold | nonoverlap_ns | 6.012 |  |  |
| sf_cold | lead_ns | 1.709 |  |  |
| sf_cold | lead_ns | 1.538 |  |  |
| sf_cold | nonoverlap_ns | 6.065 |  |  |
| sf_cold | lead_ns | 1.708 |  |  |
| sf_cold | lead_ns | 1.546 |  |  |
| sf_cold | nonoverlap_ns | 6.016 |  |  |
| sf_cold | lead_ns | 1.7 |  |  |
| sf_cold | lead_ns | 1.539 |  |  |
| sf_cold | nonoverlap_ns | 6.07 |  |  |
| sf_cold | lead_ns | 1.708 |  |  |
| sf_cold | lead_ns | 1.546 |  |  |
| sf_cold | chop_nonoverlap_ns | 0.3553 |  |  |
| sf_cold | chop_after_p2_ns | 1.204 |  |  |
| sf_cold | chop_before_p1e_ns | 4.557 |  |  |
| sf_cold | toggle_hold_ns | 0.8684 | toggle_hold | meets |
| sf_cold | chop_nonoverlap_ns | 0.362 |  |  |
| sf_cold | chop_after_p2_ns | 1.188 |  |  |
| sf_cold | chop_before_p1e_ns | 4.566 |  |  |
| sf_cold | toggle_hold_ns | 1.242 | toggle_hold | meets |
| sf_cold | pd_phase_max_v | 7.011e-05 |  |  |
| sf_cold | pd_complement_min_v | 1.62 |  |  |
| sf_cold | clkgen_pd_ua | 0.0599 |  |  |
| sf_cold | clkgen_ua | 18.27 |  |  |
| sf_cold | quant_ua | 0.6345 |  |  |
| fs_cold | nonoverlap_ns | 5.834 |  |  |
| fs_cold | lead_ns | 1.703 |  |  |
| fs_cold | lead_ns | 1.554 |  |  |
| fs_cold | nonoverlap_ns | 5.857 |  |  |
| fs_cold | lead_ns | 1.709 |  |  |
| fs_cold | lead_ns | 1.561 |  |  |
| fs_cold | nonoverlap_ns | 5.834 |  |  |
| fs_cold | lead_ns | 1.7 |  |  |
| fs_cold | lead_ns | 1.553 |  |  |
| fs_cold | nonoverlap_ns | 5.86 |  |  |
| fs_cold | lead_ns | 1.709 |  |  |
| fs_cold | lead_ns | 1.562 |  |  |
| fs_cold | chop_nonoverlap_ns | 0.3811 |  |  |
| fs_cold | chop_after_p2_ns | 1.073 |  |  |
| fs_cold | chop_before_p1e_ns | 4.437 |  |  |
| fs_cold | toggle_hold_ns | 0.8039 | toggle_hold | meets |
| fs_cold | chop_nonoverlap_ns | 0.373 |  |  |
| fs_cold | chop_after_p2_ns | 1.054 |  |  |
| fs_cold | chop_before_p1e_ns | 4.467 |  |  |
| fs_cold | toggle_hold_ns | 1.044 | toggle_hold | meets |
| fs_cold | pd_phase_max_v | 9.396e-05 |  |  |
| fs_cold | pd_complement_min_v | 1.62 |  |  |
| fs_cold | clkgen_pd_ua | 0.05829 |  |  |
| fs_cold | clkgen_ua | 18.33 |  |  |
| fs_cold | quant_ua | 0.7161 |  |  |

Command, for each corner:

```
signoff sim benches/crossings.toml clkgen_check --corner CORNER
```

## bootsw_stress: bootstrapped switch settling and device voltage

| corner | figure | value | row | verdict |
|---|---|---|---|---|
| ss_cold | settle_pct | 0 |  |  |
| ss_cold | boost_v | 1.504 |  |  |
| ss_cold | vmax_ms | 1.654 |  |  |
| ss_cold | vmax_mc | 1.643 |  |  |
| ss_cold | vmax_mp | 1.801 |  |  |
| ss_cold | vmax_mk | 1.964 |  |  |
| ss_cold | vmax_md | 1.62 |  |  |
| ss_cold | vmax_mu | 1.625 |  |  |
| ss_cold | vmax_mt | 1.801 |  |  |
| ss_cold | vmax_mb | 1.524 |  |  |
| ss_cold | vmax_my | 1.643 |  |  |
| ss_cold | vmax_mz | 1.647 |  |  |
| ss_cold | vmax_mi | 1.67 |  |  |
| ss_cold | vmax_mj | 1.672 |  |  |
| ss_cold | vmax_cb | 1.62 |  |  |
| ss_cold | stress_over | 0 |  |  |
| ss_cold | gate_max_v | 2.705 |  |  |
| ss_cold | well_max_v | 2.705 |  |  |
| ss_cold | idd_ua | 0.1271 |  |  |
| ss_cold | over_edge_ns | 0 | bootsw_over | meets |
| ff_hot_low | settle_pct | 0.0001667 |  |  |
| ff_hot_low | settle_pct | 1.667e-05 |  |  |
| ff_hot_low | boost_v | 1.461 |  |  |
| ff_hot_low | vmax_ms | 1.638 |  |  |
| ff_hot_low | vmax_mc | 1.635 |  |  |
| ff_hot_low | vmax_mp | 1.653 |  |  |
| ff_hot_low | vmax_mk | 1.803 |  |  |
| ff_hot_low | vmax_md | 1.62 |  |  |
| ff_hot_low | vmax_mu | 1.625 |  |  |
| ff_hot_low | vmax_mt | 1.65 |  |  |
| ff_hot_low | vmax_mb | 1.5 |  |  |
| ff_hot_low | vmax_my | 1.628 |  |  |
| ff_hot_low | vmax_mz | 1.629 |  |  |
| ff_hot_low | vmax_mi | 1.652 |  |  |
| ff_hot_low | vmax_mj | 1.653 |  |  |
| ff_hot_low | vmax_cb | 1.62 |  |  |
| ff_hot_low | stress_over | 0 |  |  |
| ff_hot_low | gate_max_v | 2.67 |  |  |
| ff_hot_low | well_max_v | 2.671 |  |  |
| ff_hot_low | idd_ua | 0.2542 |  |  |
| ff_hot_low | over_edge_ns | 0 | bootsw_over | meets |
| ss_hot | settle_pct | 0 |  |  |
| ss_hot | settle_pct | 1.667e-05 |  |  |
| ss_hot | boost_v | 1.501 |  |  |
| ss_hot | vmax_ms | 1.69 |  |  |
| ss_hot | vmax_mc | 1.64 |  |  |
| ss_hot | vmax_mp | 1.714 |  |  |
| ss_hot | vmax_mk | 1.934 |  |  |
| ss_hot | vmax_md | 1.62 |  |  |
| ss_hot | vmax_mu | 1.626 |  |  |
| ss_hot | vmax_mt | 1.714 |  |  |
| ss_hot | vmax_mb | 1.524 |  |  |
| ss_hot | vmax_my | 1.633 |  |  |
| ss_hot | vmax_mz | 1.636 |  |  |
| ss_hot | vmax_mi | 1.666 |  |  |
| ss_hot | vmax_mj | 1.667 |  |  |
| ss_hot | vmax_cb | 1.62 |  |  |
| ss_hot | stress_over | 0 |  |  |
| ss_hot | gate_max_v | 2.704 |  |  |
| ss_hot | well_max_v | 2.703 |  |  |
| ss_hot | idd_ua | 0.1657 |  |  |
| ss_hot | over_edge_ns | 0 | bootsw_over | meets |
| ss_rc_low | settle_pct | 0 |  |  |
| ss_rc_low | boost_v | 1.475 |  |  |
| ss_rc_low | vmax_ms | 1.627 |  |  |
| ss_rc_low | vmax_mc | 1.643 |  |  |
| ss_rc_low | vmax_mp | 1.792 |  |  |
| ss_rc_low | vmax_mk | 1.936 |  |  |
| ss_rc_low | vmax_md | 1.62 |  |  |
| ss_rc_low | vmax_mu | 1.625 |  |  |
| ss_rc_low | vmax_mt | 1.792 |  |  |
| ss_rc_low | vmax_mb | 1.501 |  |  |
| ss_rc_low | vmax_my | 1.643 |  |  |
| ss_rc_low | vmax_mz | 1.647 |  |  |
| ss_rc_low | vmax_mi | 1.67 |  |  |
| ss_rc_low | vmax_mj | 1.672 |  |  |
| ss_rc_low | vmax_cb | 1.62 |  |  |
| ss_rc_low | stress_over | 0 |  |  |
| ss_rc_low | gate_max_v | 2.677 |  |  |
| ss_rc_low | well_max_v | 2.677 |  |  |
| ss_rc_low | idd_ua | 0.1253 |  |  |
| ss_rc_low | over_edge_ns | 0 | bootsw_over | meets |
| ff_rc_high | settle_pct | 0.0001667 |  |  |
| ff_rc_high | settle_pct | 1.667e-05 |  |  |
| ff_rc_high | boost_v | 1.818 |  |  |
| ff_rc_high | vmax_ms | 1.985 |  |  |
| ff_rc_high | vmax_mc | 2.002 |  |  |
| ff_rc_high | vmax_mp | 1.998 |  |  |
| ff_rc_high | vmax_mk | 1.994 |  |  |
| ff_rc_high | vmax_md | 1.98 |  |  |
| ff_rc_high | vmax_mu | 1.984 |  |  |
| ff_rc_high | vmax_mt | 1.998 |  |  |
| ff_rc_high | vmax_mb | 1.853 |  |  |
| ff_rc_high | vmax_my | 1.987 |  |  |
| ff_rc_high | vmax_mz | 1.988 |  |  |
| ff_rc_high | vmax_mi | 1.994 |  |  |
| ff_rc_high | vmax_mj | 1.992 |  |  |
| ff_rc_high | vmax_cb | 1.98 |  |  |
| ff_rc_high | stress_over | 0 |  |  |
| ff_rc_high | gate_max_v | 3.026 |  |  |
| ff_rc_high | well_max_v | 3.026 |  |  |
| ff_rc_high | idd_ua | 0.3741 |  |  |
| ff_rc_high | over_edge_ns | 0 | bootsw_over | meets |
| ff_rc_high | over_edge_ns | 0.2 | bootsw_over | meets |
| ff_rc_high | over_edge_ns | 0.125 | bootsw_over | meets |
| ff_rc_high | over_edge_ns | 0.45 | bootsw_over | meets |
| ff_rc_high | over_edge_ns | 0.225 | bootsw_over | meets |
| ff_rc_high | over_edge_ns | 0.275 | bootsw_over | meets |
| ff_rc_high | over_edge_ns | 0.3 | bootsw_over | meets |

Command, for each corner:

```
signoff sim benches/crossings.toml bootsw_stress --corner CORNER
```

## trim_array: trim array steps

| corner | figure | value | row | verdict |
|---|---|---|---|---|
| ss_cold | cs1_pf | 2.256 |  |  |
| ss_cold | divider_ua | 4.99 |  |  |
| ss_cold | lsb_mv | 0.5415 |  |  |
| ss_cold | code0_mv | -17.33 |  |  |
| ss_cold | code32_mv | 0.0002264 | trim_zero | meets |
| ss_cold | code63_mv | 16.79 |  |  |
| ss_cold | step_min_lsb | 0.9996 | trim_step_min | meets |
| ss_cold | step_max_lsb | 1 | trim_step_max | meets |
| ss_cold | step_err_lsb | 0.0004653 |  |  |
| ff_hot_low | cs1_pf | 1.758 |  |  |
| ff_hot_low | divider_ua | 6.114 |  |  |
| ff_hot_low | lsb_mv | 0.4646 |  |  |
| ff_hot_low | code0_mv | -14.87 |  |  |
| ff_hot_low | code32_mv | -0.0002226 | trim_zero | meets |
| ff_hot_low | code63_mv | 14.4 |  |  |
| ff_hot_low | step_min_lsb | 0.9999 | trim_step_min | meets |
| ff_hot_low | step_max_lsb | 1.001 | trim_step_max | meets |
| ff_hot_low | step_err_lsb | 0.0009681 |  |  |
| ss_hot | cs1_pf | 2.256 |  |  |
| ss_hot | divider_ua | 4.737 |  |  |
| ss_hot | lsb_mv | 0.5414 |  |  |
| ss_hot | code0_mv | -17.33 |  |  |
| ss_hot | code32_mv | 6.54e-05 | trim_zero | meets |
| ss_hot | code63_mv | 16.78 |  |  |
| ss_hot | step_min_lsb | 0.9998 | trim_step_min | meets |
| ss_hot | step_max_lsb | 1 | trim_step_max | meets |
| ss_hot | step_err_lsb | 0.0001894 |  |  |
| ss_rc_low | cs1_pf | 1.758 |  |  |
| ss_rc_low | divider_ua | 6.642 |  |  |
| ss_rc_low | lsb_mv | 0.4643 |  |  |
| ss_rc_low | code0_mv | -14.86 |  |  |
| ss_rc_low | code32_mv | 0.0002122 | trim_zero | meets |
| ss_rc_low | code63_mv | 14.39 |  |  |
| ss_rc_low | step_min_lsb | 0.9996 | trim_step_min | meets |
| ss_rc_low | step_max_lsb | 1.001 | trim_step_max | meets |
| ss_rc_low | step_err_lsb | 0.0007458 |  |  |
| ff_rc_high | cs1_pf | 2.256 |  |  |
| ff_rc_high | divider_ua | 4.593 |  |  |
| ff_rc_high | lsb_mv | 0.5418 |  |  |
| ff_rc_high | code0_mv | -17.34 |  |  |
| ff_rc_high | code32_mv | -7.97e-05 | trim_zero | meets |
| ff_rc_high | code63_mv | 16.8 |  |  |
| ff_rc_high | step_min_lsb | 0.9991 | trim_step_min | meets |
| ff_rc_high | step_max_lsb | 1 | trim_step_max | meets |
| ff_rc_high | step_err_lsb | 0.0008841 |  |  |

Command, for each corner:

```
signoff sim benches/crossings.toml trim_array --corner CORNER
```

## ota1_noise: ota1 noise at the modulator input

| corner | figure | value | row | verdict |
|---|---|---|---|---|
| ss_cold | top_plate_factor | 1.367 |  |  |
| ss_cold | band_lo_hz | 10 |  |  |
| ss_cold | band_hi_hz | 1e+04 |  |  |
| ss_cold | divider_nv | 0.0008894 |  |  |
| ss_cold | all_sources_uv | 6.28 |  |  |
| ss_cold | noise_bw_mhz | 42.23 |  |  |
| ss_cold | thermal_density_uv | 0.9332 |  |  |
| ss_cold | thermal_uv | 5.363 | ota1_thermal | meets |
| ss_cold | flicker_uv | 6.206 | ota1_flicker | meets |
| ff_hot_low | top_plate_factor | 1.341 |  |  |
| ff_hot_low | band_lo_hz | 10 |  |  |
| ff_hot_low | band_hi_hz | 1e+04 |  |  |
| ff_hot_low | divider_nv | 0.001547 |  |  |
| ff_hot_low | all_sources_uv | 6.803 |  |  |
| ff_hot_low | noise_bw_mhz | 36.35 |  |  |
| ff_hot_low | thermal_density_uv | 1.237 |  |  |
| ff_hot_low | thermal_uv | 6.595 | ota1_thermal | meets |
| ff_hot_low | flicker_uv | 6.685 | ota1_flicker | meets |
| ss_hot | top_plate_factor | 1.367 |  |  |
| ss_hot | band_lo_hz | 10 |  |  |
| ss_hot | band_hi_hz | 1e+04 |  |  |
| ss_hot | divider_nv | 0.001475 |  |  |
| ss_hot | all_sources_uv | 6.941 |  |  |
| ss_hot | noise_bw_mhz | 33.02 |  |  |
| ss_hot | thermal_density_uv | 1.281 |  |  |
| ss_hot | thermal_uv | 6.507 | ota1_thermal | meets |
| ss_hot | flicker_uv | 6.815 | ota1_flicker | meets |
| ss_rc_low | top_plate_factor | 1.341 |  |  |
| ss_rc_low | band_lo_hz | 10 |  |  |
| ss_rc_low | band_hi_hz | 1e+04 |  |  |
| ss_rc_low | divider_nv | 0.001124 |  |  |
| ss_rc_low | all_sources_uv | 6.118 |  |  |
| ss_rc_low | noise_bw_mhz | 46.5 |  |  |
| ss_rc_low | thermal_density_uv | 0.9074 |  |  |
| ss_rc_low | thermal_uv | 5.472 | ota1_thermal | meets |
| ss_rc_low | flicker_uv | 6.046 | ota1_flicker | meets |
| ff_rc_high | top_plate_factor | 1.366 |  |  |
| ff_rc_high | band_lo_hz | 10 |  |  |
| ff_rc_high | band_hi_hz | 1e+04 |  |  |
| ff_rc_high | divider_nv | 0.001098 |  |  |
| ff_rc_high | all_sources_uv | 6.96 |  |  |
| ff_rc_high | noise_bw_mhz | 33.67 |  |  |
| ff_rc_high | thermal_density_uv | 1.252 |  |  |
| ff_rc_high | thermal_uv | 6.426 | ota1_thermal | meets |
| ff_rc_high | flicker_uv | 6.842 | ota1_flicker | meets |

Command, for each corner:

```
signoff sim benches/crossings.toml ota1_noise --corner CORNER
```

## int1_settle: int1 settling, extracted

| corner | figure | value | row | verdict |
|---|---|---|---|---|
| ss_cold | preset_pos_v | -0.7735 |  |  |
| ss_cold | step_pos_v | 0.2742 |  |  |
| ss_cold | preset_neg_v | 0.7376 |  |  |
| ss_cold | step_neg_v | -0.2661 |  |  |
| ss_cold | err_pct | 0.01831 | settle | meets |
| ss_cold | err_pct | 0.01608 | settle | meets |
| ss_cold | sampled_err_pct | 0.005689 |  |  |
| ss_cold | sampled_err_pct | 0.023 |  |  |
| ss_cold | preset_pos_v | -0.7565 |  |  |
| ss_cold | step_pos_v | 0.2757 |  |  |
| ss_cold | preset_neg_v | 0.7563 |  |  |
| ss_cold | step_neg_v | -0.2674 |  |  |
| ss_cold | err_pct | 0.004897 | settle | meets |
| ss_cold | err_pct | 0.01241 | settle | meets |
| ss_cold | sampled_err_pct | 0.007218 |  |  |
| ss_cold | sampled_err_pct | 0.0215 |  |  |
| ff_hot_low | preset_pos_v | -0.7961 |  |  |
| ff_hot_low | step_pos_v | 0.2732 |  |  |
| ff_hot_low | preset_neg_v | 0.7084 |  |  |
| ff_hot_low | step_neg_v | -0.2666 |  |  |
| ff_hot_low | err_pct | 0.01142 | settle | meets |
| ff_hot_low | err_pct | 0.009302 | settle | meets |
| ff_hot_low | sampled_err_pct | 0.005527 |  |  |
| ff_hot_low | sampled_err_pct | 0.007351 |  |  |
| ff_hot_low | preset_pos_v | -0.7657 |  |  |
| ff_hot_low | step_pos_v | 0.2755 |  |  |
| ff_hot_low | preset_neg_v | 0.741 |  |  |
| ff_hot_low | step_neg_v | -0.2686 |  |  |
| ff_hot_low | err_pct | 0.004501 | settle | meets |
| ff_hot_low | err_pct | 0.01147 | settle | meets |
| ff_hot_low | sampled_err_pct | 0.008712 |  |  |
| ff_hot_low | sampled_err_pct | 0.02465 |  |  |
| ss_hot | preset_pos_v | -0.7797 |  |  |
| ss_hot | step_pos_v | 0.2736 |  |  |
| ss_hot | preset_neg_v | 0.7292 |  |  |
| ss_hot | step_neg_v | -0.2657 |  |  |
| ss_hot | err_pct | 0.006067 | settle | meets |
| ss_hot | err_pct | 0.004893 | settle | meets |
| ss_hot | sampled_err_pct | 0.003947 |  |  |
| ss_hot | sampled_err_pct | 0.006888 |  |  |
| ss_hot | preset_pos_v | -0.7546 |  |  |
| ss_hot | step_pos_v | 0.2754 |  |  |
| ss_hot | preset_neg_v | 0.7555 |  |  |
| ss_hot | step_neg_v | -0.2674 |  |  |
| ss_hot | err_pct | 0.001707 | settle | meets |
| ss_hot | err_pct | 0.008152 | settle | meets |
| ss_hot | sampled_err_pct | 0.004938 |  |  |
| ss_hot | sampled_err_pct | 0.02116 |  |  |
| ss_rc_low | preset_pos_v | -0.7877 |  |  |
| ss_rc_low | step_pos_v | 0.2739 |  |  |
| ss_rc_low | preset_neg_v | 0.7194 |  |  |
| ss_rc_low | step_neg_v | -0.2669 |  |  |
| ss_rc_low | err_pct | 0.03187 | settle | meets |
| ss_rc_low | err_pct | 0.008317 | settle | meets |
| ss_rc_low | sampled_err_pct | 0.01004 |  |  |
| ss_rc_low | sampled_err_pct | 0.02165 |  |  |
| ss_rc_low | preset_pos_v | -0.7657 |  |  |
| ss_rc_low | step_pos_v | 0.2757 |  |  |
| ss_rc_low | preset_neg_v | 0.7439 |  |  |
| ss_rc_low | step_neg_v | -0.2683 |  |  |
| ss_rc_low | err_pct | 0.006057 | settle | meets |
| ss_rc_low | err_pct | 0.005515 | settle | meets |
| ss_rc_low | sampled_err_pct | 0.006129 |  |  |
| ss_rc_low | sampled_err_pct | 0.02489 |  |  |
| ff_rc_high | preset_pos_v | -0.7929 |  |  |
| ff_rc_high | step_pos_v | 0.2745 |  |  |
| ff_rc_high | preset_neg_v | 0.7188 |  |  |
| ff_rc_high | step_neg_v | -0.2666 |  |  |
| ff_rc_high | err_pct | 0.008234 | settle | meets |
| ff_rc_high | err_pct | 0.01654 | settle | meets |
| ff_rc_high | sampled_err_pct | 0.005866 |  |  |
| ff_rc_high | sampled_err_pct | 0.009489 |  |  |
| ff_rc_high | preset_pos_v | -0.7627 |  |  |
| ff_rc_high | step_pos_v | 0.2751 |  |  |
| ff_rc_high | preset_neg_v | 0.7499 |  |  |
| ff_rc_high | step_neg_v | -0.2671 |  |  |
| ff_rc_high | err_pct | 0.005999 | settle | meets |
| ff_rc_high | err_pct | 0.01786 | settle | meets |
| ff_rc_high | sampled_err_pct | 0.002727 |  |  |
| ff_rc_high | sampled_err_pct | 0.01778 |  |  |

Command, for each corner:

```
signoff sim benches/crossings.toml int1_settle --corner CORNER
```

## dsm_dc: whole modulator at 0.8 of full scale

| corner | figure | value | row | verdict |
|---|---|---|---|---|
| ss_cold | idd_ua | 260.4 |  |  |
| ss_cold | sum1_cm_v | 1.191 |  |  |
| ss_cold | out1_cm_v | 0.8928 |  |  |
| ss_cold | sum2_cm_v | 1.2 |  |  |
| ss_cold | out2_cm_v | 0.901 |  |  |
| ss_cold | ones | 0.901 | ones at 0.8 FS | meets |
| ss_cold | against_int2 | 0 | decisions | meets |
| ff_hot | idd_ua | 295.6 |  |  |
| ff_hot | sum1_cm_v | 1.195 |  |  |
| ff_hot | out1_cm_v | 0.8764 |  |  |
| ff_hot | sum2_cm_v | 1.217 |  |  |
| ff_hot | out2_cm_v | 0.89 |  |  |
| ff_hot | ones | 0.901 | ones at 0.8 FS | meets |
| ff_hot | against_int2 | 0 | decisions | meets |

Command, for each corner:

```
signoff sim benches/crossings.toml dsm_dc --corner CORNER --at vdiff=0.48
```

## dsm_overload: whole modulator from full scale back to +300 mV

| corner | figure | value | row | verdict |
|---|---|---|---|---|
| tt | ones_overload | 0.9844 |  |  |
| tt | int1_peak_v | 0.4348 |  |  |
| tt | int2_peak_v | 0.3806 |  |  |
| tt | recovery_cycles | 0 |  |  |
| tt | ones_after | 0.75 |  |  |

Command, for each corner:

```
signoff sim benches/crossings.toml dsm_overload --corner CORNER
```

## Misses

- quant_compare.lead_1mv_ns = -0.0627632 at ff_hot_low (row quant_vs_plain_1mv)
- quant_compare.lead_10uv_ns = -0.0553942 at ff_hot_low (row quant_vs_plain_10uv)
- quant_compare.lead_1mv_ns = -0.0696066 at ss_hot (row quant_vs_plain_1mv)
- quant_compare.lead_10uv_ns = -0.099361 at ss_hot (row quant_vs_plain_10uv)
- quant_compare.lead_1mv_ns = -0.036907 at ff_rc_high (row quant_vs_plain_1mv)
- quant_compare.lead_10uv_ns = -0.0447062 at ff_rc_high (row quant_vs_plain_10uv)
- quant_compare.lead_1mv_ns = -0.0080915 at fs_cold (row quant_vs_plain_1mv)
