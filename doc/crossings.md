# Crossings

This file is written by scripts/crossings.py (`make crossings`). Do not edit it by hand.

Each block's shortest bench was run once at the corners where the specification's ranges cross.
The corners are defined in benches/crossings.toml: ss_cold (ss, 1.62 V, -20 C, R and C high),
ff_hot_low (ff, 1.62 V, 85 C, R and C low), ss_hot (ss, 1.62 V, 85 C, R and C high), ss_rc_low
(ss, 1.62 V, -20 C, R and C low), ff_rc_high (ff, 1.98 V, 85 C, R and C high), sf_cold and fs_cold
(1.62 V, -20 C, nominal R and C, for the latches and the clock logic). int1 is simulated from its
extracted layout, every other block as a schematic. A figure with a row is judged against it.

The extracted int1 runs at ss_cold, ss_hot and ss_rc_low, and dsm_dc at ss_cold, were made on the layout as committed, with the 1.6 pF boost cap and the driven settling hold. int1_settle at ff_hot_low and ff_rc_high, dsm_dc at ff_hot and dsm_overload were made on the layout before those two changes (213 fF boost cap, plates floating in the hold, which left the settling presets short of the swing limits), and are kept as that run's figures. bootsw_stress was run again with the 1.6 pF cap; every other bench holds no bootsw and no drawn int1.

## int1_loop: ota1 and bias, stability in both phases

| corner | figure | value | row | verdict |
|---|---|---|---|---|
| ss_cold | fca | 2.477e+07 |  |  |
| ss_cold | fcb | 1.905e+07 |  |  |
| ss_cold | fcca | 1.655e+06 |  |  |
| ss_cold | fccb | 7.559e+05 |  |  |
| ss_cold | pa | -105 |  |  |
| ss_cold | pb | -92.79 |  |  |
| ss_cold | pca | -85 |  |  |
| ss_cold | pcb | -84.69 |  |  |
| ss_cold | pm_deg | 74.98 | pm_ota1 | meets |
| ss_cold | pm_deg | 87.21 | pm_ota1 | meets |
| ss_cold | cm_pm_deg | 95 | pm_cm1 | meets |
| ss_cold | cm_pm_deg | 95.31 | pm_cm1 | meets |
| ff_hot_low | fca | 2.204e+07 |  |  |
| ff_hot_low | fcb | 1.67e+07 |  |  |
| ff_hot_low | fcca | 1.069e+06 |  |  |
| ff_hot_low | fccb | 5.249e+05 |  |  |
| ff_hot_low | pa | -108.7 |  |  |
| ff_hot_low | pb | -99.73 |  |  |
| ff_hot_low | pca | -81.01 |  |  |
| ff_hot_low | pcb | -81.24 |  |  |
| ff_hot_low | pm_deg | 71.28 | pm_ota1 | meets |
| ff_hot_low | pm_deg | 80.27 | pm_ota1 | meets |
| ff_hot_low | cm_pm_deg | 98.99 | pm_cm1 | meets |
| ff_hot_low | cm_pm_deg | 98.75 | pm_cm1 | meets |
| ss_hot | fca | 2.022e+07 |  |  |
| ss_hot | fcb | 1.497e+07 |  |  |
| ss_hot | fcca | 1.262e+06 |  |  |
| ss_hot | fccb | 5.809e+05 |  |  |
| ss_hot | pa | -105.2 |  |  |
| ss_hot | pb | -93.8 |  |  |
| ss_hot | pca | -83.28 |  |  |
| ss_hot | pcb | -83.55 |  |  |
| ss_hot | pm_deg | 74.77 | pm_ota1 | meets |
| ss_hot | pm_deg | 86.2 | pm_ota1 | meets |
| ss_hot | cm_pm_deg | 96.72 | pm_cm1 | meets |
| ss_hot | cm_pm_deg | 96.45 | pm_cm1 | meets |
| ss_rc_low | fca | 2.618e+07 |  |  |
| ss_rc_low | fcb | 2.074e+07 |  |  |
| ss_rc_low | fcca | 1.273e+06 |  |  |
| ss_rc_low | fccb | 6.346e+05 |  |  |
| ss_rc_low | pa | -110.3 |  |  |
| ss_rc_low | pb | -99.22 |  |  |
| ss_rc_low | pca | -81.42 |  |  |
| ss_rc_low | pcb | -81.86 |  |  |
| ss_rc_low | pm_deg | 69.74 | pm_ota1 | meets |
| ss_rc_low | pm_deg | 80.78 | pm_ota1 | meets |
| ss_rc_low | cm_pm_deg | 98.58 | pm_cm1 | meets |
| ss_rc_low | cm_pm_deg | 98.14 | pm_cm1 | meets |
| ff_rc_high | fca | 2.129e+07 |  |  |
| ff_rc_high | fcb | 1.543e+07 |  |  |
| ff_rc_high | fcca | 1.471e+06 |  |  |
| ff_rc_high | fccb | 6.574e+05 |  |  |
| ff_rc_high | pa | -104.2 |  |  |
| ff_rc_high | pb | -94.5 |  |  |
| ff_rc_high | pca | -84.93 |  |  |
| ff_rc_high | pcb | -84.89 |  |  |
| ff_rc_high | pm_deg | 75.8 | pm_ota1 | meets |
| ff_rc_high | pm_deg | 85.5 | pm_ota1 | meets |
| ff_rc_high | cm_pm_deg | 95.07 | pm_cm1 | meets |
| ff_rc_high | cm_pm_deg | 95.11 | pm_cm1 | meets |

Command, for each corner:

```
signoff sim benches/crossings.toml int1_loop --corner CORNER
```

## int2_loop: ota2 and bias, stability in both phases

| corner | figure | value | row | verdict |
|---|---|---|---|---|
| ss_cold | fca | 3.546e+07 |  |  |
| ss_cold | fcb | 2.081e+07 |  |  |
| ss_cold | fcca | 2.575e+06 |  |  |
| ss_cold | fccb | 1.244e+06 |  |  |
| ss_cold | pa | -110 |  |  |
| ss_cold | pb | -94.37 |  |  |
| ss_cold | pca | -85.63 |  |  |
| ss_cold | pcb | -85.08 |  |  |
| ss_cold | pm_deg | 70.01 | pm_ota2 | meets |
| ss_cold | pm_deg | 85.63 | pm_ota2 | meets |
| ss_cold | cm_pm_deg | 94.37 | pm_cm2 | meets |
| ss_cold | cm_pm_deg | 94.92 | pm_cm2 | meets |
| ff_hot_low | fca | 2.97e+07 |  |  |
| ff_hot_low | fcb | 1.852e+07 |  |  |
| ff_hot_low | fcca | 1.457e+06 |  |  |
| ff_hot_low | fccb | 7.759e+05 |  |  |
| ff_hot_low | pa | -113.9 |  |  |
| ff_hot_low | pb | -101.1 |  |  |
| ff_hot_low | pca | -78.5 |  |  |
| ff_hot_low | pcb | -77.54 |  |  |
| ff_hot_low | pm_deg | 66.08 | pm_ota2 | meets |
| ff_hot_low | pm_deg | 78.89 | pm_ota2 | meets |
| ff_hot_low | cm_pm_deg | 101.5 | pm_cm2 | meets |
| ff_hot_low | cm_pm_deg | 102.5 | pm_cm2 | meets |
| ss_hot | fca | 2.917e+07 |  |  |
| ss_hot | fcb | 1.688e+07 |  |  |
| ss_hot | fcca | 1.824e+06 |  |  |
| ss_hot | fccb | 9.136e+05 |  |  |
| ss_hot | pa | -110.6 |  |  |
| ss_hot | pb | -95.44 |  |  |
| ss_hot | pca | -79.48 |  |  |
| ss_hot | pcb | -79.54 |  |  |
| ss_hot | pm_deg | 69.41 | pm_ota2 | meets |
| ss_hot | pm_deg | 84.56 | pm_ota2 | meets |
| ss_hot | cm_pm_deg | 100.5 | pm_cm2 | meets |
| ss_hot | cm_pm_deg | 100.5 | pm_cm2 | meets |
| ss_rc_low | fca | 3.479e+07 |  |  |
| ss_rc_low | fcb | 2.215e+07 |  |  |
| ss_rc_low | fcca | 1.878e+06 |  |  |
| ss_rc_low | fccb | 9.829e+05 |  |  |
| ss_rc_low | pa | -114.9 |  |  |
| ss_rc_low | pb | -100.3 |  |  |
| ss_rc_low | pca | -82.43 |  |  |
| ss_rc_low | pcb | -81.49 |  |  |
| ss_rc_low | pm_deg | 65.07 | pm_ota2 | meets |
| ss_rc_low | pm_deg | 79.65 | pm_ota2 | meets |
| ss_rc_low | cm_pm_deg | 97.57 | pm_cm2 | meets |
| ss_rc_low | cm_pm_deg | 98.51 | pm_cm2 | meets |
| ff_rc_high | fca | 3.074e+07 |  |  |
| ff_rc_high | fcb | 1.756e+07 |  |  |
| ff_rc_high | fcca | 2.14e+06 |  |  |
| ff_rc_high | fccb | 1.048e+06 |  |  |
| ff_rc_high | pa | -110.1 |  |  |
| ff_rc_high | pb | -96.38 |  |  |
| ff_rc_high | pca | -82.92 |  |  |
| ff_rc_high | pcb | -82.91 |  |  |
| ff_rc_high | pm_deg | 69.9 | pm_ota2 | meets |
| ff_rc_high | pm_deg | 83.62 | pm_ota2 | meets |
| ff_rc_high | cm_pm_deg | 97.08 | pm_cm2 | meets |
| ff_rc_high | cm_pm_deg | 97.09 | pm_cm2 | meets |

Command, for each corner:

```
signoff sim benches/crossings.toml int2_loop --corner CORNER
```

## quant_delay: quantizer decision

| corner | figure | value | row | verdict |
|---|---|---|---|---|
| ss_cold | dpre1 | 5.848e-10 |  |  |
| ss_cold | dbpre1 | 1.62 |  |  |
| ss_cold | dpost1 | 1.62 |  |  |
| ss_cold | dbpost1 | -2.293e-09 |  |  |
| ss_cold | dhold1 | 1.62 |  |  |
| ss_cold | dbhold1 | 5.421e-10 |  |  |
| ss_cold | dpre3 | 1.62 |  |  |
| ss_cold | dbpre3 | 8.501e-10 |  |  |
| ss_cold | dpost3 | -2.792e-08 |  |  |
| ss_cold | dbpost3 | 1.62 |  |  |
| ss_cold | dhold3 | -3.417e-08 |  |  |
| ss_cold | dbhold3 | 1.62 |  |  |
| ss_cold | t_ns | 0.9545 | tdecide | meets |
| ss_cold | t_ns | 0.955 | tdecide | meets |
| ss_cold | t_clk_ns | 12.03 |  |  |
| ss_cold | t_clk_ns | 12.04 |  |  |
| ss_cold | iquant_ua | 0.5122 |  |  |
| ff_hot_low | dpre1 | 2.319e-05 |  |  |
| ff_hot_low | dbpre1 | 1.62 |  |  |
| ff_hot_low | dpost1 | 1.62 |  |  |
| ff_hot_low | dbpost1 | 1.432e-09 |  |  |
| ff_hot_low | dhold1 | 1.62 |  |  |
| ff_hot_low | dbhold1 | 2.319e-05 |  |  |
| ff_hot_low | dpre3 | 1.62 |  |  |
| ff_hot_low | dbpre3 | 2.319e-05 |  |  |
| ff_hot_low | dpost3 | 1.898e-08 |  |  |
| ff_hot_low | dbpost3 | 1.62 |  |  |
| ff_hot_low | dhold3 | 2.321e-05 |  |  |
| ff_hot_low | dbhold3 | 1.62 |  |  |
| ff_hot_low | t_ns | 0.7408 | tdecide | meets |
| ff_hot_low | t_ns | 0.7405 | tdecide | meets |
| ff_hot_low | t_clk_ns | 9.556 |  |  |
| ff_hot_low | t_clk_ns | 9.555 |  |  |
| ff_hot_low | iquant_ua | 2.017 |  |  |
| ss_hot | dpre1 | 3.225e-07 |  |  |
| ss_hot | dbpre1 | 1.62 |  |  |
| ss_hot | dpost1 | 1.62 |  |  |
| ss_hot | dbpost1 | -6.026e-10 |  |  |
| ss_hot | dhold1 | 1.62 |  |  |
| ss_hot | dbhold1 | 3.212e-07 |  |  |
| ss_hot | dpre3 | 1.62 |  |  |
| ss_hot | dbpre3 | 3.216e-07 |  |  |
| ss_hot | dpost3 | -6.083e-09 |  |  |
| ss_hot | dbpost3 | 1.62 |  |  |
| ss_hot | dhold3 | 3.146e-07 |  |  |
| ss_hot | dbhold3 | 1.62 |  |  |
| ss_hot | t_ns | 1.011 | tdecide | meets |
| ss_hot | t_ns | 1.011 | tdecide | meets |
| ss_hot | t_clk_ns | 13.92 |  |  |
| ss_hot | t_clk_ns | 13.92 |  |  |
| ss_hot | iquant_ua | 0.6043 |  |  |
| ss_rc_low | dpre1 | 5.848e-10 |  |  |
| ss_rc_low | dbpre1 | 1.62 |  |  |
| ss_rc_low | dpost1 | 1.62 |  |  |
| ss_rc_low | dbpost1 | -2.293e-09 |  |  |
| ss_rc_low | dhold1 | 1.62 |  |  |
| ss_rc_low | dbhold1 | 5.421e-10 |  |  |
| ss_rc_low | dpre3 | 1.62 |  |  |
| ss_rc_low | dbpre3 | 8.501e-10 |  |  |
| ss_rc_low | dpost3 | -2.792e-08 |  |  |
| ss_rc_low | dbpost3 | 1.62 |  |  |
| ss_rc_low | dhold3 | -3.417e-08 |  |  |
| ss_rc_low | dbhold3 | 1.62 |  |  |
| ss_rc_low | t_ns | 0.9545 | tdecide | meets |
| ss_rc_low | t_ns | 0.955 | tdecide | meets |
| ss_rc_low | t_clk_ns | 12.03 |  |  |
| ss_rc_low | t_clk_ns | 12.04 |  |  |
| ss_rc_low | iquant_ua | 0.5122 |  |  |
| ff_rc_high | dpre1 | 4.036e-05 |  |  |
| ff_rc_high | dbpre1 | 1.98 |  |  |
| ff_rc_high | dpost1 | 1.98 |  |  |
| ff_rc_high | dbpost1 | -4.115e-09 |  |  |
| ff_rc_high | dhold1 | 1.98 |  |  |
| ff_rc_high | dbhold1 | 4.036e-05 |  |  |
| ff_rc_high | dpre3 | 1.98 |  |  |
| ff_rc_high | dbpre3 | 4.036e-05 |  |  |
| ff_rc_high | dpost3 | -7.085e-09 |  |  |
| ff_rc_high | dbpost3 | 1.98 |  |  |
| ff_rc_high | dhold3 | 4.034e-05 |  |  |
| ff_rc_high | dbhold3 | 1.98 |  |  |
| ff_rc_high | t_ns | 0.6026 | tdecide | meets |
| ff_rc_high | t_ns | 0.6023 | tdecide | meets |
| ff_rc_high | t_clk_ns | 7.529 |  |  |
| ff_rc_high | t_clk_ns | 7.528 |  |  |
| ff_rc_high | iquant_ua | 2.512 |  |  |
| sf_cold | dpre1 | 5.825e-10 |  |  |
| sf_cold | dbpre1 | 1.62 |  |  |
| sf_cold | dpost1 | 1.62 |  |  |
| sf_cold | dbpost1 | 6.574e-08 |  |  |
| sf_cold | dhold1 | 1.62 |  |  |
| sf_cold | dbhold1 | 5.286e-10 |  |  |
| sf_cold | dpre3 | 1.62 |  |  |
| sf_cold | dbpre3 | 8.203e-10 |  |  |
| sf_cold | dpost3 | 1.331e-07 |  |  |
| sf_cold | dbpost3 | 1.62 |  |  |
| sf_cold | dhold3 | -3.418e-08 |  |  |
| sf_cold | dbhold3 | 1.62 |  |  |
| sf_cold | t_ns | 0.8226 | tdecide | meets |
| sf_cold | t_ns | 0.8229 | tdecide | meets |
| sf_cold | t_clk_ns | 9.883 |  |  |
| sf_cold | t_clk_ns | 9.884 |  |  |
| sf_cold | iquant_ua | 0.5135 |  |  |
| fs_cold | dpre1 | 9.299e-09 |  |  |
| fs_cold | dbpre1 | 1.62 |  |  |
| fs_cold | dpost1 | 1.62 |  |  |
| fs_cold | dbpost1 | -1.493e-09 |  |  |
| fs_cold | dhold1 | 1.62 |  |  |
| fs_cold | dbhold1 | 9.261e-09 |  |  |
| fs_cold | dpre3 | 1.62 |  |  |
| fs_cold | dbpre3 | 9.58e-09 |  |  |
| fs_cold | dpost3 | -1.646e-08 |  |  |
| fs_cold | dbpost3 | 1.62 |  |  |
| fs_cold | dhold3 | 4.857e-09 |  |  |
| fs_cold | dbhold3 | 1.62 |  |  |
| fs_cold | t_ns | 0.8784 | tdecide | meets |
| fs_cold | t_ns | 0.8788 | tdecide | meets |
| fs_cold | t_clk_ns | 9.768 |  |  |
| fs_cold | t_clk_ns | 9.769 |  |  |
| fs_cold | iquant_ua | 0.5991 |  |  |

Command, for each corner:

```
signoff sim benches/crossings.toml quant_delay --corner CORNER
```

## quant_compare: dual strong-arm against the plain strong-arm

| corner | figure | value | row | verdict |
|---|---|---|---|---|
| ss_cold | dual_pre | -1.62 |  |  |
| ss_cold | plain_pre | -1.62 |  |  |
| ss_cold | dual_end | 1.62 |  |  |
| ss_cold | plain_end | 1.62 |  |  |
| ss_cold | dual_1mv_ns | 0.8152 |  |  |
| ss_cold | plain_1mv_ns | 0.8729 |  |  |
| ss_cold | lead_1mv_ns | 0.05769 | quant_vs_plain_1mv | meets |
| ss_cold | dual_pre | -1.62 |  |  |
| ss_cold | plain_pre | -1.62 |  |  |
| ss_cold | dual_end | 1.62 |  |  |
| ss_cold | plain_end | 1.62 |  |  |
| ss_cold | dual_1mv_ns | 0.8152 |  |  |
| ss_cold | plain_1mv_ns | 0.8729 |  |  |
| ss_cold | lead_1mv_ns | 0.05769 | quant_vs_plain_1mv | meets |
| ss_cold | dual_pre | -1.62 |  |  |
| ss_cold | plain_pre | -1.62 |  |  |
| ss_cold | dual_end | 1.62 |  |  |
| ss_cold | plain_end | 1.62 |  |  |
| ss_cold | dual_10uv_ns | 1.176 |  |  |
| ss_cold | plain_10uv_ns | 1.406 |  |  |
| ss_cold | lead_10uv_ns | 0.2298 | quant_vs_plain_10uv | meets |
| ss_cold | dual_pre | -1.62 |  |  |
| ss_cold | plain_pre | -1.62 |  |  |
| ss_cold | dual_end | 1.62 |  |  |
| ss_cold | plain_end | 1.62 |  |  |
| ss_cold | dual_10uv_ns | 1.176 |  |  |
| ss_cold | plain_10uv_ns | 1.406 |  |  |
| ss_cold | lead_10uv_ns | 0.2298 | quant_vs_plain_10uv | meets |
| ss_cold | dual_pre | -1.62 |  |  |
| ss_cold | plain_pre | -1.62 |  |  |
| ss_cold | dual_end | 1.62 |  |  |
| ss_cold | plain_end | 1.62 |  |  |
| ss_cold | dual_ns | 1.016 |  |  |
| ss_cold | plain_ns | 1.118 |  |  |
| ss_cold | lead_ns | 0.1016 |  |  |
| ss_cold | dual_pre | -1.62 |  |  |
| ss_cold | plain_pre | -1.62 |  |  |
| ss_cold | dual_end | 1.62 |  |  |
| ss_cold | plain_end | 1.62 |  |  |
| ss_cold | dual_ns | 1.016 |  |  |
| ss_cold | plain_ns | 1.118 |  |  |
| ss_cold | lead_ns | 0.1016 |  |  |
| ff_hot_low | dual_pre | -1.62 |  |  |
| ff_hot_low | plain_pre | -1.62 |  |  |
| ff_hot_low | dual_end | 1.62 |  |  |
| ff_hot_low | plain_end | 1.62 |  |  |
| ff_hot_low | dual_1mv_ns | 0.6448 |  |  |
| ff_hot_low | plain_1mv_ns | 0.582 |  |  |
| ff_hot_low | lead_1mv_ns | -0.06276 | quant_vs_plain_1mv | misses |
| ff_hot_low | dual_pre | -1.62 |  |  |
| ff_hot_low | plain_pre | -1.62 |  |  |
| ff_hot_low | dual_end | 1.62 |  |  |
| ff_hot_low | plain_end | 1.62 |  |  |
| ff_hot_low | dual_1mv_ns | 0.6448 |  |  |
| ff_hot_low | plain_1mv_ns | 0.582 |  |  |
| ff_hot_low | lead_1mv_ns | -0.06276 | quant_vs_plain_1mv | misses |
| ff_hot_low | dual_pre | -1.62 |  |  |
| ff_hot_low | plain_pre | -1.62 |  |  |
| ff_hot_low | dual_end | 1.62 |  |  |
| ff_hot_low | plain_end | 1.62 |  |  |
| ff_hot_low | dual_10uv_ns | 0.766 |  |  |
| ff_hot_low | plain_10uv_ns | 0.7106 |  |  |
| ff_hot_low | lead_10uv_ns | -0.05539 | quant_vs_plain_10uv | misses |
| ff_hot_low | dual_pre | -1.62 |  |  |
| ff_hot_low | plain_pre | -1.62 |  |  |
| ff_hot_low | dual_end | 1.62 |  |  |
| ff_hot_low | plain_end | 1.62 |  |  |
| ff_hot_low | dual_10uv_ns | 0.766 |  |  |
| ff_hot_low | plain_10uv_ns | 0.7106 |  |  |
| ff_hot_low | lead_10uv_ns | -0.05539 | quant_vs_plain_10uv | misses |
| ff_hot_low | dual_pre | -1.62 |  |  |
| ff_hot_low | plain_pre | -1.62 |  |  |
| ff_hot_low | dual_end | 1.62 |  |  |
| ff_hot_low | plain_end | 1.62 |  |  |
| ff_hot_low | dual_ns | 0.7245 |  |  |
| ff_hot_low | plain_ns | 0.6458 |  |  |
| ff_hot_low | lead_ns | -0.07866 |  |  |
| ff_hot_low | dual_pre | -1.62 |  |  |
| ff_hot_low | plain_pre | -1.62 |  |  |
| ff_hot_low | dual_end | 1.62 |  |  |
| ff_hot_low | plain_end | 1.62 |  |  |
| ff_hot_low | dual_ns | 0.7245 |  |  |
| ff_hot_low | plain_ns | 0.6458 |  |  |
| ff_hot_low | lead_ns | -0.07866 |  |  |
| ss_hot | dual_pre | -1.62 |  |  |
| ss_hot | plain_pre | -1.62 |  |  |
| ss_hot | dual_end | 1.62 |  |  |
| ss_hot | plain_end | 1.62 |  |  |
| ss_hot | dual_1mv_ns | 0.8806 |  |  |
| ss_hot | plain_1mv_ns | 0.811 |  |  |
| ss_hot | lead_1mv_ns | -0.06961 | quant_vs_plain_1mv | misses |
| ss_hot | dual_pre | -1.62 |  |  |
| ss_hot | plain_pre | -1.62 |  |  |
| ss_hot | dual_end | 1.62 |  |  |
| ss_hot | plain_end | 1.62 |  |  |
| ss_hot | dual_1mv_ns | 0.8806 |  |  |
| ss_hot | plain_1mv_ns | 0.811 |  |  |
| ss_hot | lead_1mv_ns | -0.06961 | quant_vs_plain_1mv | misses |
| ss_hot | dual_pre | -1.62 |  |  |
| ss_hot | plain_pre | -1.62 |  |  |
| ss_hot | dual_end | 1.62 |  |  |
| ss_hot | plain_end | 1.62 |  |  |
| ss_hot | dual_10uv_ns | 1.124 |  |  |
| ss_hot | plain_10uv_ns | 1.025 |  |  |
| ss_hot | lead_10uv_ns | -0.09936 | quant_vs_plain_10uv | misses |
| ss_hot | dual_pre | -1.62 |  |  |
| ss_hot | plain_pre | -1.62 |  |  |
| ss_hot | dual_end | 1.62 |  |  |
| ss_hot | plain_end | 1.62 |  |  |
| ss_hot | dual_10uv_ns | 1.124 |  |  |
| ss_hot | plain_10uv_ns | 1.025 |  |  |
| ss_hot | lead_10uv_ns | -0.09936 | quant_vs_plain_10uv | misses |
| ss_hot | dual_pre | -1.62 |  |  |
| ss_hot | plain_pre | -1.62 |  |  |
| ss_hot | dual_end | 1.62 |  |  |
| ss_hot | plain_end | 1.62 |  |  |
| ss_hot | dual_ns | 1.02 |  |  |
| ss_hot | plain_ns | 0.9171 |  |  |
| ss_hot | lead_ns | -0.1027 |  |  |
| ss_hot | dual_pre | -1.62 |  |  |
| ss_hot | plain_pre | -1.62 |  |  |
| ss_hot | dual_end | 1.62 |  |  |
| ss_hot | plain_end | 1.62 |  |  |
| ss_hot | dual_ns | 1.02 |  |  |
| ss_hot | plain_ns | 0.9171 |  |  |
| ss_hot | lead_ns | -0.1027 |  |  |
| ss_rc_low | dual_pre | -1.62 |  |  |
| ss_rc_low | plain_pre | -1.62 |  |  |
| ss_rc_low | dual_end | 1.62 |  |  |
| ss_rc_low | plain_end | 1.62 |  |  |
| ss_rc_low | dual_1mv_ns | 0.8152 |  |  |
| ss_rc_low | plain_1mv_ns | 0.8729 |  |  |
| ss_rc_low | lead_1mv_ns | 0.05769 | quant_vs_plain_1mv | meets |
| ss_rc_low | dual_pre | -1.62 |  |  |
| ss_rc_low | plain_pre | -1.62 |  |  |
| ss_rc_low | dual_end | 1.62 |  |  |
| ss_rc_low | plain_end | 1.62 |  |  |
| ss_rc_low | dual_1mv_ns | 0.8152 |  |  |
| ss_rc_low | plain_1mv_ns | 0.8729 |  |  |
| ss_rc_low | lead_1mv_ns | 0.05769 | quant_vs_plain_1mv | meets |
| ss_rc_low | dual_pre | -1.62 |  |  |
| ss_rc_low | plain_pre | -1.62 |  |  |
| ss_rc_low | dual_end | 1.62 |  |  |
| ss_rc_low | plain_end | 1.62 |  |  |
| ss_rc_low | dual_10uv_ns | 1.176 |  |  |
| ss_rc_low | plain_10uv_ns | 1.406 |  |  |
| ss_rc_low | lead_10uv_ns | 0.2298 | quant_vs_plain_10uv | meets |
| ss_rc_low | dual_pre | -1.62 |  |  |
| ss_rc_low | plain_pre | -1.62 |  |  |
| ss_rc_low | dual_end | 1.62 |  |  |
| ss_rc_low | plain_end | 1.62 |  |  |
| ss_rc_low | dual_10uv_ns | 1.176 |  |  |
| ss_rc_low | plain_10uv_ns | 1.406 |  |  |
| ss_rc_low | lead_10uv_ns | 0.2298 | quant_vs_plain_10uv | meets |
| ss_rc_low | dual_pre | -1.62 |  |  |
| ss_rc_low | plain_pre | -1.62 |  |  |
| ss_rc_low | dual_end | 1.62 |  |  |
| ss_rc_low | plain_end | 1.62 |  |  |
| ss_rc_low | dual_ns | 1.016 |  |  |
| ss_rc_low | plain_ns | 1.118 |  |  |
| ss_rc_low | lead_ns | 0.1016 |  |  |
| ss_rc_low | dual_pre | -1.62 |  |  |
| ss_rc_low | plain_pre | -1.62 |  |  |
| ss_rc_low | dual_end | 1.62 |  |  |
| ss_rc_low | plain_end | 1.62 |  |  |
| ss_rc_low | dual_ns | 1.016 |  |  |
| ss_rc_low | plain_ns | 1.118 |  |  |
| ss_rc_low | lead_ns | 0.1016 |  |  |
| ff_rc_high | dual_pre | -1.98 |  |  |
| ff_rc_high | plain_pre | -1.98 |  |  |
| ff_rc_high | dual_end | 1.98 |  |  |
| ff_rc_high | plain_end | 1.98 |  |  |
| ff_rc_high | dual_1mv_ns | 0.5322 |  |  |
| ff_rc_high | plain_1mv_ns | 0.4953 |  |  |
| ff_rc_high | lead_1mv_ns | -0.03691 | quant_vs_plain_1mv | misses |
| ff_rc_high | dual_pre | -1.98 |  |  |
| ff_rc_high | plain_pre | -1.98 |  |  |
| ff_rc_high | dual_end | 1.98 |  |  |
| ff_rc_high | plain_end | 1.98 |  |  |
| ff_rc_high | dual_1mv_ns | 0.5322 |  |  |
| ff_rc_high | plain_1mv_ns | 0.4953 |  |  |
| ff_rc_high | lead_1mv_ns | -0.03691 | quant_vs_plain_1mv | misses |
| ff_rc_high | dual_pre | -1.98 |  |  |
| ff_rc_high | plain_pre | -1.98 |  |  |
| ff_rc_high | dual_end | 1.98 |  |  |
| ff_rc_high | plain_end | 1.98 |  |  |
| ff_rc_high | dual_10uv_ns | 0.6289 |  |  |
| ff_rc_high | plain_10uv_ns | 0.5841 |  |  |
| ff_rc_high | lead_10uv_ns | -0.04471 | quant_vs_plain_10uv | misses |
| ff_rc_high | dual_pre | -1.98 |  |  |
| ff_rc_high | plain_pre | -1.98 |  |  |
| ff_rc_high | dual_end | 1.98 |  |  |
| ff_rc_high | plain_end | 1.98 |  |  |
| ff_rc_high | dual_10uv_ns | 0.6289 |  |  |
| ff_rc_high | plain_10uv_ns | 0.5841 |  |  |
| ff_rc_high | lead_10uv_ns | -0.04471 | quant_vs_plain_10uv | misses |
| ff_rc_high | dual_pre | -1.98 |  |  |
| ff_rc_high | plain_pre | -1.98 |  |  |
| ff_rc_high | dual_end | 1.98 |  |  |
| ff_rc_high | plain_end | 1.98 |  |  |
| ff_rc_high | dual_ns | 0.5947 |  |  |
| ff_rc_high | plain_ns | 0.5391 |  |  |
| ff_rc_high | lead_ns | -0.05558 |  |  |
| ff_rc_high | dual_pre | -1.98 |  |  |
| ff_rc_high | plain_pre | -1.98 |  |  |
| ff_rc_high | dual_end | 1.98 |  |  |
| ff_rc_high | plain_end | 1.98 |  |  |
| ff_rc_high | dual_ns | 0.5947 |  |  |
| ff_rc_high | plain_ns | 0.5391 |  |  |
| ff_rc_high | lead_ns | -0.05558 |  |  |
| sf_cold | dual_pre | -1.62 |  |  |
| sf_cold | plain_pre | -1.62 |  |  |
| sf_cold | dual_end | 1.62 |  |  |
| sf_cold | plain_end | 1.62 |  |  |
| sf_cold | dual_1mv_ns | 0.69 |  |  |
| sf_cold | plain_1mv_ns | 0.72 |  |  |
| sf_cold | lead_1mv_ns | 0.03003 | quant_vs_plain_1mv | meets |
| sf_cold | dual_pre | -1.62 |  |  |
| sf_cold | plain_pre | -1.62 |  |  |
| sf_cold | dual_end | 1.62 |  |  |
| sf_cold | plain_end | 1.62 |  |  |
| sf_cold | dual_1mv_ns | 0.69 |  |  |
| sf_cold | plain_1mv_ns | 0.72 |  |  |
| sf_cold | lead_1mv_ns | 0.03003 | quant_vs_plain_1mv | meets |
| sf_cold | dual_pre | -1.62 |  |  |
| sf_cold | plain_pre | -1.62 |  |  |
| sf_cold | dual_end | 1.62 |  |  |
| sf_cold | plain_end | 1.62 |  |  |
| sf_cold | dual_10uv_ns | 0.9404 |  |  |
| sf_cold | plain_10uv_ns | 1.063 |  |  |
| sf_cold | lead_10uv_ns | 0.1229 | quant_vs_plain_10uv | meets |
| sf_cold | dual_pre | -1.62 |  |  |
| sf_cold | plain_pre | -1.62 |  |  |
| sf_cold | dual_end | 1.62 |  |  |
| sf_cold | plain_end | 1.62 |  |  |
| sf_cold | dual_10uv_ns | 0.9404 |  |  |
| sf_cold | plain_10uv_ns | 1.063 |  |  |
| sf_cold | lead_10uv_ns | 0.1229 | quant_vs_plain_10uv | meets |
| sf_cold | dual_pre | -1.62 |  |  |
| sf_cold | plain_pre | -1.62 |  |  |
| sf_cold | dual_end | 1.62 |  |  |
| sf_cold | plain_end | 1.62 |  |  |
| sf_cold | dual_ns | 0.8377 |  |  |
| sf_cold | plain_ns | 0.8847 |  |  |
| sf_cold | lead_ns | 0.04706 |  |  |
| sf_cold | dual_pre | -1.62 |  |  |
| sf_cold | plain_pre | -1.62 |  |  |
| sf_cold | dual_end | 1.62 |  |  |
| sf_cold | plain_end | 1.62 |  |  |
| sf_cold | dual_ns | 0.8377 |  |  |
| sf_cold | plain_ns | 0.8847 |  |  |
| sf_cold | lead_ns | 0.04706 |  |  |
| fs_cold | dual_pre | -1.62 |  |  |
| fs_cold | plain_pre | -1.62 |  |  |
| fs_cold | dual_end | 1.62 |  |  |
| fs_cold | plain_end | 1.62 |  |  |
| fs_cold | dual_1mv_ns | 0.7718 |  |  |
| fs_cold | plain_1mv_ns | 0.7637 |  |  |
| fs_cold | lead_1mv_ns | -0.008091 | quant_vs_plain_1mv | misses |
| fs_cold | dual_pre | -1.62 |  |  |
| fs_cold | plain_pre | -1.62 |  |  |
| fs_cold | dual_end | 1.62 |  |  |
| fs_cold | plain_end | 1.62 |  |  |
| fs_cold | dual_1mv_ns | 0.7718 |  |  |
| fs_cold | plain_1mv_ns | 0.7637 |  |  |
| fs_cold | lead_1mv_ns | -0.008091 | quant_vs_plain_1mv | misses |
| fs_cold | dual_pre | -1.62 |  |  |
| fs_cold | plain_pre | -1.62 |  |  |
| fs_cold | dual_end | 1.62 |  |  |
| fs_cold | plain_end | 1.62 |  |  |
| fs_cold | dual_10uv_ns | 0.9574 |  |  |
| fs_cold | plain_10uv_ns | 1.021 |  |  |
| fs_cold | lead_10uv_ns | 0.06382 | quant_vs_plain_10uv | meets |
| fs_cold | dual_pre | -1.62 |  |  |
| fs_cold | plain_pre | -1.62 |  |  |
| fs_cold | dual_end | 1.62 |  |  |
| fs_cold | plain_end | 1.62 |  |  |
| fs_cold | dual_10uv_ns | 0.9574 |  |  |
| fs_cold | plain_10uv_ns | 1.021 |  |  |
| fs_cold | lead_10uv_ns | 0.06382 | quant_vs_plain_10uv | meets |
| fs_cold | dual_pre | -1.62 |  |  |
| fs_cold | plain_pre | -1.62 |  |  |
| fs_cold | dual_end | 1.62 |  |  |
| fs_cold | plain_end | 1.62 |  |  |
| fs_cold | dual_ns | 0.8783 |  |  |
| fs_cold | plain_ns | 0.8896 |  |  |
| fs_cold | lead_ns | 0.01131 |  |  |
| fs_cold | dual_pre | -1.62 |  |  |
| fs_cold | plain_pre | -1.62 |  |  |
| fs_cold | dual_end | 1.62 |  |  |
| fs_cold | plain_end | 1.62 |  |  |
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
| ss_cold | t | 7.848e-07 |  |  |
| ss_cold | t | 7.828e-07 |  |  |
| ss_cold | t | 7.849e-07 |  |  |
| ss_cold | t | 7.848e-07 |  |  |
| ss_cold | t | 7.829e-07 |  |  |
| ss_cold | t | 7.848e-07 |  |  |
| ss_cold | t | 7.928e-07 |  |  |
| ss_cold | t | 7.923e-07 |  |  |
| ss_cold | t | 7.929e-07 |  |  |
| ss_cold | t | 7.926e-07 |  |  |
| ss_cold | t | 7.923e-07 |  |  |
| ss_cold | t | 7.927e-07 |  |  |
| ss_cold | nonoverlap_ns | 7.402 |  |  |
| ss_cold | lead_ns | 2.068 |  |  |
| ss_cold | lead_ns | 1.885 |  |  |
| ss_cold | t | 9.801e-07 |  |  |
| ss_cold | t | 9.781e-07 |  |  |
| ss_cold | t | 9.802e-07 |  |  |
| ss_cold | t | 9.801e-07 |  |  |
| ss_cold | t | 9.782e-07 |  |  |
| ss_cold | t | 9.801e-07 |  |  |
| ss_cold | t | 9.881e-07 |  |  |
| ss_cold | t | 9.876e-07 |  |  |
| ss_cold | t | 9.881e-07 |  |  |
| ss_cold | t | 9.879e-07 |  |  |
| ss_cold | t | 9.876e-07 |  |  |
| ss_cold | t | 9.879e-07 |  |  |
| ss_cold | nonoverlap_ns | 7.405 |  |  |
| ss_cold | lead_ns | 2.065 |  |  |
| ss_cold | lead_ns | 1.889 |  |  |
| ss_cold | t | 1.175e-06 |  |  |
| ss_cold | t | 1.173e-06 |  |  |
| ss_cold | t | 1.175e-06 |  |  |
| ss_cold | t | 1.175e-06 |  |  |
| ss_cold | t | 1.174e-06 |  |  |
| ss_cold | t | 1.175e-06 |  |  |
| ss_cold | t | 1.183e-06 |  |  |
| ss_cold | t | 1.183e-06 |  |  |
| ss_cold | t | 1.184e-06 |  |  |
| ss_cold | t | 1.183e-06 |  |  |
| ss_cold | t | 1.183e-06 |  |  |
| ss_cold | t | 1.183e-06 |  |  |
| ss_cold | nonoverlap_ns | 7.402 |  |  |
| ss_cold | lead_ns | 2.068 |  |  |
| ss_cold | lead_ns | 1.884 |  |  |
| ss_cold | t | 1.371e-06 |  |  |
| ss_cold | t | 1.369e-06 |  |  |
| ss_cold | t | 1.371e-06 |  |  |
| ss_cold | t | 1.371e-06 |  |  |
| ss_cold | t | 1.369e-06 |  |  |
| ss_cold | t | 1.371e-06 |  |  |
| ss_cold | t | 1.379e-06 |  |  |
| ss_cold | t | 1.378e-06 |  |  |
| ss_cold | t | 1.379e-06 |  |  |
| ss_cold | t | 1.379e-06 |  |  |
| ss_cold | t | 1.378e-06 |  |  |
| ss_cold | t | 1.379e-06 |  |  |
| ss_cold | nonoverlap_ns | 7.405 |  |  |
| ss_cold | lead_ns | 2.065 |  |  |
| ss_cold | lead_ns | 1.889 |  |  |
| ss_cold | clkgen_ua | 14.38 |  |  |
| ss_cold | quant_ua | 0.6323 |  |  |
| ff_hot_low | t | 7.841e-07 |  |  |
| ff_hot_low | t | 7.824e-07 |  |  |
| ff_hot_low | t | 7.841e-07 |  |  |
| ff_hot_low | t | 7.84e-07 |  |  |
| ff_hot_low | t | 7.824e-07 |  |  |
| ff_hot_low | t | 7.84e-07 |  |  |
| ff_hot_low | t | 7.904e-07 |  |  |
| ff_hot_low | t | 7.901e-07 |  |  |
| ff_hot_low | t | 7.905e-07 |  |  |
| ff_hot_low | t | 7.904e-07 |  |  |
| ff_hot_low | t | 7.901e-07 |  |  |
| ff_hot_low | t | 7.904e-07 |  |  |
| ff_hot_low | nonoverlap_ns | 5.972 |  |  |
| ff_hot_low | lead_ns | 1.671 |  |  |
| ff_hot_low | lead_ns | 1.537 |  |  |
| ff_hot_low | t | 9.794e-07 |  |  |
| ff_hot_low | t | 9.777e-07 |  |  |
| ff_hot_low | t | 9.794e-07 |  |  |
| ff_hot_low | t | 9.793e-07 |  |  |
| ff_hot_low | t | 9.778e-07 |  |  |
| ff_hot_low | t | 9.793e-07 |  |  |
| ff_hot_low | t | 9.858e-07 |  |  |
| ff_hot_low | t | 9.854e-07 |  |  |
| ff_hot_low | t | 9.858e-07 |  |  |
| ff_hot_low | t | 9.857e-07 |  |  |
| ff_hot_low | t | 9.854e-07 |  |  |
| ff_hot_low | t | 9.857e-07 |  |  |
| ff_hot_low | nonoverlap_ns | 5.971 |  |  |
| ff_hot_low | lead_ns | 1.67 |  |  |
| ff_hot_low | lead_ns | 1.548 |  |  |
| ff_hot_low | t | 1.175e-06 |  |  |
| ff_hot_low | t | 1.173e-06 |  |  |
| ff_hot_low | t | 1.175e-06 |  |  |
| ff_hot_low | t | 1.175e-06 |  |  |
| ff_hot_low | t | 1.173e-06 |  |  |
| ff_hot_low | t | 1.175e-06 |  |  |
| ff_hot_low | t | 1.181e-06 |  |  |
| ff_hot_low | t | 1.181e-06 |  |  |
| ff_hot_low | t | 1.181e-06 |  |  |
| ff_hot_low | t | 1.181e-06 |  |  |
| ff_hot_low | t | 1.181e-06 |  |  |
| ff_hot_low | t | 1.181e-06 |  |  |
| ff_hot_low | nonoverlap_ns | 5.972 |  |  |
| ff_hot_low | lead_ns | 1.67 |  |  |
| ff_hot_low | lead_ns | 1.537 |  |  |
| ff_hot_low | t | 1.37e-06 |  |  |
| ff_hot_low | t | 1.368e-06 |  |  |
| ff_hot_low | t | 1.37e-06 |  |  |
| ff_hot_low | t | 1.37e-06 |  |  |
| ff_hot_low | t | 1.368e-06 |  |  |
| ff_hot_low | t | 1.37e-06 |  |  |
| ff_hot_low | t | 1.376e-06 |  |  |
| ff_hot_low | t | 1.376e-06 |  |  |
| ff_hot_low | t | 1.376e-06 |  |  |
| ff_hot_low | t | 1.376e-06 |  |  |
| ff_hot_low | t | 1.376e-06 |  |  |
| ff_hot_low | t | 1.376e-06 |  |  |
| ff_hot_low | nonoverlap_ns | 5.971 |  |  |
| ff_hot_low | lead_ns | 1.67 |  |  |
| ff_hot_low | lead_ns | 1.548 |  |  |
| ff_hot_low | clkgen_ua | 16.73 |  |  |
| ff_hot_low | quant_ua | 2.112 |  |  |
| ss_hot | t | 7.852e-07 |  |  |
| ss_hot | t | 7.827e-07 |  |  |
| ss_hot | t | 7.852e-07 |  |  |
| ss_hot | t | 7.851e-07 |  |  |
| ss_hot | t | 7.828e-07 |  |  |
| ss_hot | t | 7.851e-07 |  |  |
| ss_hot | t | 7.946e-07 |  |  |
| ss_hot | t | 7.941e-07 |  |  |
| ss_hot | t | 7.947e-07 |  |  |
| ss_hot | t | 7.945e-07 |  |  |
| ss_hot | t | 7.941e-07 |  |  |
| ss_hot | t | 7.945e-07 |  |  |
| ss_hot | nonoverlap_ns | 8.839 |  |  |
| ss_hot | lead_ns | 2.471 |  |  |
| ss_hot | lead_ns | 2.299 |  |  |
| ss_hot | t | 9.805e-07 |  |  |
| ss_hot | t | 9.78e-07 |  |  |
| ss_hot | t | 9.806e-07 |  |  |
| ss_hot | t | 9.804e-07 |  |  |
| ss_hot | t | 9.781e-07 |  |  |
| ss_hot | t | 9.805e-07 |  |  |
| ss_hot | t | 9.899e-07 |  |  |
| ss_hot | t | 9.894e-07 |  |  |
| ss_hot | t | 9.899e-07 |  |  |
| ss_hot | t | 9.898e-07 |  |  |
| ss_hot | t | 9.894e-07 |  |  |
| ss_hot | t | 9.898e-07 |  |  |
| ss_hot | nonoverlap_ns | 8.83 |  |  |
| ss_hot | lead_ns | 2.485 |  |  |
| ss_hot | lead_ns | 2.317 |  |  |
| ss_hot | t | 1.176e-06 |  |  |
| ss_hot | t | 1.173e-06 |  |  |
| ss_hot | t | 1.176e-06 |  |  |
| ss_hot | t | 1.176e-06 |  |  |
| ss_hot | t | 1.173e-06 |  |  |
| ss_hot | t | 1.176e-06 |  |  |
| ss_hot | t | 1.185e-06 |  |  |
| ss_hot | t | 1.185e-06 |  |  |
| ss_hot | t | 1.185e-06 |  |  |
| ss_hot | t | 1.185e-06 |  |  |
| ss_hot | t | 1.185e-06 |  |  |
| ss_hot | t | 1.185e-06 |  |  |
| ss_hot | nonoverlap_ns | 8.839 |  |  |
| ss_hot | lead_ns | 2.471 |  |  |
| ss_hot | lead_ns | 2.299 |  |  |
| ss_hot | t | 1.371e-06 |  |  |
| ss_hot | t | 1.369e-06 |  |  |
| ss_hot | t | 1.371e-06 |  |  |
| ss_hot | t | 1.371e-06 |  |  |
| ss_hot | t | 1.369e-06 |  |  |
| ss_hot | t | 1.371e-06 |  |  |
| ss_hot | t | 1.381e-06 |  |  |
| ss_hot | t | 1.38e-06 |  |  |
| ss_hot | t | 1.381e-06 |  |  |
| ss_hot | t | 1.38e-06 |  |  |
| ss_hot | t | 1.38e-06 |  |  |
| ss_hot | t | 1.38e-06 |  |  |
| ss_hot | nonoverlap_ns | 8.831 |  |  |
| ss_hot | lead_ns | 2.484 |  |  |
| ss_hot | lead_ns | 2.317 |  |  |
| ss_hot | clkgen_ua | 14.71 |  |  |
| ss_hot | quant_ua | 0.7184 |  |  |
| ss_rc_low | t | 7.848e-07 |  |  |
| ss_rc_low | t | 7.828e-07 |  |  |
| ss_rc_low | t | 7.849e-07 |  |  |
| ss_rc_low | t | 7.848e-07 |  |  |
| ss_rc_low | t | 7.829e-07 |  |  |
| ss_rc_low | t | 7.848e-07 |  |  |
| ss_rc_low | t | 7.928e-07 |  |  |
| ss_rc_low | t | 7.923e-07 |  |  |
| ss_rc_low | t | 7.929e-07 |  |  |
| ss_rc_low | t | 7.926e-07 |  |  |
| ss_rc_low | t | 7.923e-07 |  |  |
| ss_rc_low | t | 7.927e-07 |  |  |
| ss_rc_low | nonoverlap_ns | 7.402 |  |  |
| ss_rc_low | lead_ns | 2.068 |  |  |
| ss_rc_low | lead_ns | 1.885 |  |  |
| ss_rc_low | t | 9.801e-07 |  |  |
| ss_rc_low | t | 9.781e-07 |  |  |
| ss_rc_low | t | 9.802e-07 |  |  |
| ss_rc_low | t | 9.801e-07 |  |  |
| ss_rc_low | t | 9.782e-07 |  |  |
| ss_rc_low | t | 9.801e-07 |  |  |
| ss_rc_low | t | 9.881e-07 |  |  |
| ss_rc_low | t | 9.876e-07 |  |  |
| ss_rc_low | t | 9.881e-07 |  |  |
| ss_rc_low | t | 9.879e-07 |  |  |
| ss_rc_low | t | 9.876e-07 |  |  |
| ss_rc_low | t | 9.879e-07 |  |  |
| ss_rc_low | nonoverlap_ns | 7.405 |  |  |
| ss_rc_low | lead_ns | 2.065 |  |  |
| ss_rc_low | lead_ns | 1.889 |  |  |
| ss_rc_low | t | 1.175e-06 |  |  |
| ss_rc_low | t | 1.173e-06 |  |  |
| ss_rc_low | t | 1.175e-06 |  |  |
| ss_rc_low | t | 1.175e-06 |  |  |
| ss_rc_low | t | 1.174e-06 |  |  |
| ss_rc_low | t | 1.175e-06 |  |  |
| ss_rc_low | t | 1.183e-06 |  |  |
| ss_rc_low | t | 1.183e-06 |  |  |
| ss_rc_low | t | 1.184e-06 |  |  |
| ss_rc_low | t | 1.183e-06 |  |  |
| ss_rc_low | t | 1.183e-06 |  |  |
| ss_rc_low | t | 1.183e-06 |  |  |
| ss_rc_low | nonoverlap_ns | 7.402 |  |  |
| ss_rc_low | lead_ns | 2.068 |  |  |
| ss_rc_low | lead_ns | 1.884 |  |  |
| ss_rc_low | t | 1.371e-06 |  |  |
| ss_rc_low | t | 1.369e-06 |  |  |
| ss_rc_low | t | 1.371e-06 |  |  |
| ss_rc_low | t | 1.371e-06 |  |  |
| ss_rc_low | t | 1.369e-06 |  |  |
| ss_rc_low | t | 1.371e-06 |  |  |
| ss_rc_low | t | 1.379e-06 |  |  |
| ss_rc_low | t | 1.378e-06 |  |  |
| ss_rc_low | t | 1.379e-06 |  |  |
| ss_rc_low | t | 1.379e-06 |  |  |
| ss_rc_low | t | 1.378e-06 |  |  |
| ss_rc_low | t | 1.379e-06 |  |  |
| ss_rc_low | nonoverlap_ns | 7.405 |  |  |
| ss_rc_low | lead_ns | 2.065 |  |  |
| ss_rc_low | lead_ns | 1.889 |  |  |
| ss_rc_low | clkgen_ua | 14.38 |  |  |
| ss_rc_low | quant_ua | 0.6323 |  |  |
| ff_rc_high | t | 7.835e-07 |  |  |
| ff_rc_high | t | 7.822e-07 |  |  |
| ff_rc_high | t | 7.835e-07 |  |  |
| ff_rc_high | t | 7.834e-07 |  |  |
| ff_rc_high | t | 7.822e-07 |  |  |
| ff_rc_high | t | 7.834e-07 |  |  |
| ff_rc_high | t | 7.886e-07 |  |  |
| ff_rc_high | t | 7.883e-07 |  |  |
| ff_rc_high | t | 7.886e-07 |  |  |
| ff_rc_high | t | 7.885e-07 |  |  |
| ff_rc_high | t | 7.883e-07 |  |  |
| ff_rc_high | t | 7.885e-07 |  |  |
| ff_rc_high | nonoverlap_ns | 4.732 |  |  |
| ff_rc_high | lead_ns | 1.31 |  |  |
| ff_rc_high | lead_ns | 1.222 |  |  |
| ff_rc_high | t | 9.788e-07 |  |  |
| ff_rc_high | t | 9.775e-07 |  |  |
| ff_rc_high | t | 9.788e-07 |  |  |
| ff_rc_high | t | 9.787e-07 |  |  |
| ff_rc_high | t | 9.775e-07 |  |  |
| ff_rc_high | t | 9.788e-07 |  |  |
| ff_rc_high | t | 9.839e-07 |  |  |
| ff_rc_high | t | 9.836e-07 |  |  |
| ff_rc_high | t | 9.839e-07 |  |  |
| ff_rc_high | t | 9.838e-07 |  |  |
| ff_rc_high | t | 9.836e-07 |  |  |
| ff_rc_high | t | 9.838e-07 |  |  |
| ff_rc_high | nonoverlap_ns | 4.727 |  |  |
| ff_rc_high | lead_ns | 1.319 |  |  |
| ff_rc_high | lead_ns | 1.229 |  |  |
| ff_rc_high | t | 1.174e-06 |  |  |
| ff_rc_high | t | 1.173e-06 |  |  |
| ff_rc_high | t | 1.174e-06 |  |  |
| ff_rc_high | t | 1.174e-06 |  |  |
| ff_rc_high | t | 1.173e-06 |  |  |
| ff_rc_high | t | 1.174e-06 |  |  |
| ff_rc_high | t | 1.179e-06 |  |  |
| ff_rc_high | t | 1.179e-06 |  |  |
| ff_rc_high | t | 1.179e-06 |  |  |
| ff_rc_high | t | 1.179e-06 |  |  |
| ff_rc_high | t | 1.179e-06 |  |  |
| ff_rc_high | t | 1.179e-06 |  |  |
| ff_rc_high | nonoverlap_ns | 4.733 |  |  |
| ff_rc_high | lead_ns | 1.31 |  |  |
| ff_rc_high | lead_ns | 1.221 |  |  |
| ff_rc_high | t | 1.369e-06 |  |  |
| ff_rc_high | t | 1.368e-06 |  |  |
| ff_rc_high | t | 1.369e-06 |  |  |
| ff_rc_high | t | 1.369e-06 |  |  |
| ff_rc_high | t | 1.368e-06 |  |  |
| ff_rc_high | t | 1.369e-06 |  |  |
| ff_rc_high | t | 1.374e-06 |  |  |
| ff_rc_high | t | 1.374e-06 |  |  |
| ff_rc_high | t | 1.374e-06 |  |  |
| ff_rc_high | t | 1.374e-06 |  |  |
| ff_rc_high | t | 1.374e-06 |  |  |
| ff_rc_high | t | 1.374e-06 |  |  |
| ff_rc_high | nonoverlap_ns | 4.728 |  |  |
| ff_rc_high | lead_ns | 1.319 |  |  |
| ff_rc_high | lead_ns | 1.229 |  |  |
| ff_rc_high | clkgen_ua | 22.89 |  |  |
| ff_rc_high | quant_ua | 2.648 |  |  |
| sf_cold | t | 7.843e-07 |  |  |
| sf_cold | t | 7.826e-07 |  |  |
| sf_cold | t | 7.843e-07 |  |  |
| sf_cold | t | 7.843e-07 |  |  |
| sf_cold | t | 7.827e-07 |  |  |
| sf_cold | t | 7.843e-07 |  |  |
| sf_cold | t | 7.908e-07 |  |  |
| sf_cold | t | 7.903e-07 |  |  |
| sf_cold | t | 7.909e-07 |  |  |
| sf_cold | t | 7.906e-07 |  |  |
| sf_cold | t | 7.903e-07 |  |  |
| sf_cold | t | 7.906e-07 |  |  |
| sf_cold | nonoverlap_ns | 6.009 |  |  |
| sf_cold | lead_ns | 1.699 |  |  |
| sf_cold | lead_ns | 1.534 |  |  |
| sf_cold | t | 9.796e-07 |  |  |
| sf_cold | t | 9.779e-07 |  |  |
| sf_cold | t | 9.796e-07 |  |  |
| sf_cold | t | 9.796e-07 |  |  |
| sf_cold | t | 9.78e-07 |  |  |
| sf_cold | t | 9.796e-07 |  |  |
| sf_cold | t | 9.861e-07 |  |  |
| sf_cold | t | 9.856e-07 |  |  |
| sf_cold | t | 9.861e-07 |  |  |
| sf_cold | t | 9.859e-07 |  |  |
| sf_cold | t | 9.856e-07 |  |  |
| sf_cold | t | 9.859e-07 |  |  |
| sf_cold | nonoverlap_ns | 6.005 |  |  |
| sf_cold | lead_ns | 1.706 |  |  |
| sf_cold | lead_ns | 1.551 |  |  |
| sf_cold | t | 1.175e-06 |  |  |
| sf_cold | t | 1.173e-06 |  |  |
| sf_cold | t | 1.175e-06 |  |  |
| sf_cold | t | 1.175e-06 |  |  |
| sf_cold | t | 1.173e-06 |  |  |
| sf_cold | t | 1.175e-06 |  |  |
| sf_cold | t | 1.181e-06 |  |  |
| sf_cold | t | 1.181e-06 |  |  |
| sf_cold | t | 1.182e-06 |  |  |
| sf_cold | t | 1.181e-06 |  |  |
| sf_cold | t | 1.181e-06 |  |  |
| sf_cold | t | 1.181e-06 |  |  |
| sf_cold | nonoverlap_ns | 6.008 |  |  |
| sf_cold | lead_ns | 1.699 |  |  |
| sf_cold | lead_ns | 1.534 |  |  |
| sf_cold | t | 1.37e-06 |  |  |
| sf_cold | t | 1.369e-06 |  |  |
| sf_cold | t | 1.37e-06 |  |  |
| sf_cold | t | 1.37e-06 |  |  |
| sf_cold | t | 1.369e-06 |  |  |
| sf_cold | t | 1.37e-06 |  |  |
| sf_cold | t | 1.377e-06 |  |  |
| sf_cold | t | 1.376e-06 |  |  |
| sf_cold | t | 1.377e-06 |  |  |
| sf_cold | t | 1.377e-06 |  |  |
| sf_cold | t | 1.376e-06 |  |  |
| sf_cold | t | 1.377e-06 |  |  |
| sf_cold | nonoverlap_ns | 6.005 |  |  |
| sf_cold | lead_ns | 1.707 |  |  |
| sf_cold | lead_ns | 1.551 |  |  |
| sf_cold | clkgen_ua | 14.37 |  |  |
| sf_cold | quant_ua | 0.6334 |  |  |
| fs_cold | t | 7.843e-07 |  |  |
| fs_cold | t | 7.826e-07 |  |  |
| fs_cold | t | 7.843e-07 |  |  |
| fs_cold | t | 7.842e-07 |  |  |
| fs_cold | t | 7.826e-07 |  |  |
| fs_cold | t | 7.842e-07 |  |  |
| fs_cold | t | 7.906e-07 |  |  |
| fs_cold | t | 7.901e-07 |  |  |
| fs_cold | t | 7.906e-07 |  |  |
| fs_cold | t | 7.905e-07 |  |  |
| fs_cold | t | 7.902e-07 |  |  |
| fs_cold | t | 7.905e-07 |  |  |
| fs_cold | nonoverlap_ns | 5.806 |  |  |
| fs_cold | lead_ns | 1.714 |  |  |
| fs_cold | lead_ns | 1.561 |  |  |
| fs_cold | t | 9.796e-07 |  |  |
| fs_cold | t | 9.779e-07 |  |  |
| fs_cold | t | 9.796e-07 |  |  |
| fs_cold | t | 9.795e-07 |  |  |
| fs_cold | t | 9.779e-07 |  |  |
| fs_cold | t | 9.795e-07 |  |  |
| fs_cold | t | 9.859e-07 |  |  |
| fs_cold | t | 9.854e-07 |  |  |
| fs_cold | t | 9.859e-07 |  |  |
| fs_cold | t | 9.858e-07 |  |  |
| fs_cold | t | 9.855e-07 |  |  |
| fs_cold | t | 9.858e-07 |  |  |
| fs_cold | nonoverlap_ns | 5.807 |  |  |
| fs_cold | lead_ns | 1.713 |  |  |
| fs_cold | lead_ns | 1.558 |  |  |
| fs_cold | t | 1.175e-06 |  |  |
| fs_cold | t | 1.173e-06 |  |  |
| fs_cold | t | 1.175e-06 |  |  |
| fs_cold | t | 1.175e-06 |  |  |
| fs_cold | t | 1.173e-06 |  |  |
| fs_cold | t | 1.175e-06 |  |  |
| fs_cold | t | 1.181e-06 |  |  |
| fs_cold | t | 1.181e-06 |  |  |
| fs_cold | t | 1.181e-06 |  |  |
| fs_cold | t | 1.181e-06 |  |  |
| fs_cold | t | 1.181e-06 |  |  |
| fs_cold | t | 1.181e-06 |  |  |
| fs_cold | nonoverlap_ns | 5.806 |  |  |
| fs_cold | lead_ns | 1.714 |  |  |
| fs_cold | lead_ns | 1.562 |  |  |
| fs_cold | t | 1.37e-06 |  |  |
| fs_cold | t | 1.369e-06 |  |  |
| fs_cold | t | 1.37e-06 |  |  |
| fs_cold | t | 1.37e-06 |  |  |
| fs_cold | t | 1.369e-06 |  |  |
| fs_cold | t | 1.37e-06 |  |  |
| fs_cold | t | 1.376e-06 |  |  |
| fs_cold | t | 1.376e-06 |  |  |
| fs_cold | t | 1.377e-06 |  |  |
| fs_cold | t | 1.376e-06 |  |  |
| fs_cold | t | 1.376e-06 |  |  |
| fs_cold | t | 1.376e-06 |  |  |
| fs_cold | nonoverlap_ns | 5.807 |  |  |
| fs_cold | lead_ns | 1.714 |  |  |
| fs_cold | lead_ns | 1.559 |  |  |
| fs_cold | clkgen_ua | 14.45 |  |  |
| fs_cold | quant_ua | 0.713 |  |  |

Command, for each corner:

```
signoff sim benches/crossings.toml clkgen_check --corner CORNER
```

## bootsw_stress: bootstrapped switch settling and device voltage

| corner | figure | value | row | verdict |
|---|---|---|---|---|
| ss_cold | vup | 1.2 |  |  |
| ss_cold | vdown | 0.6 |  |  |
| ss_cold | settle_pct | 0 |  |  |
| ss_cold | settle_pct | 0 |  |  |
| ss_cold | boost_v | 1.6 |  |  |
| ss_cold | vmax_ms | 1.754 |  |  |
| ss_cold | vmax_mc | 1.62 |  |  |
| ss_cold | vmax_mp | 1.788 |  |  |
| ss_cold | vmax_mk | 2.006 |  |  |
| ss_cold | vmax_md | 1.624 |  |  |
| ss_cold | vmax_mu | 1.793 |  |  |
| ss_cold | vmax_mt | 1.788 |  |  |
| ss_cold | vmax_mb | 1.604 |  |  |
| ss_cold | vmax_my | 1.795 |  |  |
| ss_cold | vmax_mz | 1.644 |  |  |
| ss_cold | vmax_cb | 1.62 |  |  |
| ss_cold | stress_over | 0 |  |  |
| ss_cold | gate_max_v | 2.8 |  |  |
| ss_cold | well_max_v | 2.801 |  |  |
| ss_cold | idd_ua | 0.09385 |  |  |
| ss_cold | over_ns | 0 |  |  |
| ff_hot_low | vup | 1.2 |  |  |
| ff_hot_low | vdown | 0.6 |  |  |
| ff_hot_low | settle_pct | 0.0001667 |  |  |
| ff_hot_low | settle_pct | 1.667e-05 |  |  |
| ff_hot_low | boost_v | 1.592 |  |  |
| ff_hot_low | vmax_ms | 1.759 |  |  |
| ff_hot_low | vmax_mc | 1.62 |  |  |
| ff_hot_low | vmax_mp | 1.738 |  |  |
| ff_hot_low | vmax_mk | 1.813 |  |  |
| ff_hot_low | vmax_md | 1.624 |  |  |
| ff_hot_low | vmax_mu | 1.741 |  |  |
| ff_hot_low | vmax_mt | 1.738 |  |  |
| ff_hot_low | vmax_mb | 1.599 |  |  |
| ff_hot_low | vmax_my | 1.743 |  |  |
| ff_hot_low | vmax_mz | 1.64 |  |  |
| ff_hot_low | vmax_cb | 1.62 |  |  |
| ff_hot_low | stress_over | 0 |  |  |
| ff_hot_low | gate_max_v | 2.793 |  |  |
| ff_hot_low | well_max_v | 2.794 |  |  |
| ff_hot_low | idd_ua | 0.1017 |  |  |
| ff_hot_low | over_ns | 0 |  |  |
| ss_hot | vup | 1.2 |  |  |
| ss_hot | vdown | 0.6 |  |  |
| ss_hot | settle_pct | 0 |  |  |
| ss_hot | settle_pct | 0 |  |  |
| ss_hot | boost_v | 1.6 |  |  |
| ss_hot | vmax_ms | 1.787 |  |  |
| ss_hot | vmax_mc | 1.62 |  |  |
| ss_hot | vmax_mp | 1.775 |  |  |
| ss_hot | vmax_mk | 1.959 |  |  |
| ss_hot | vmax_md | 1.621 |  |  |
| ss_hot | vmax_mu | 1.765 |  |  |
| ss_hot | vmax_mt | 1.775 |  |  |
| ss_hot | vmax_mb | 1.605 |  |  |
| ss_hot | vmax_my | 1.767 |  |  |
| ss_hot | vmax_mz | 1.636 |  |  |
| ss_hot | vmax_cb | 1.62 |  |  |
| ss_hot | stress_over | 0 |  |  |
| ss_hot | gate_max_v | 2.8 |  |  |
| ss_hot | well_max_v | 2.8 |  |  |
| ss_hot | idd_ua | 0.1019 |  |  |
| ss_hot | over_ns | 0 |  |  |
| ss_rc_low | vup | 1.2 |  |  |
| ss_rc_low | vdown | 0.6 |  |  |
| ss_rc_low | settle_pct | 0 |  |  |
| ss_rc_low | settle_pct | 0 |  |  |
| ss_rc_low | boost_v | 1.595 |  |  |
| ss_rc_low | vmax_ms | 1.75 |  |  |
| ss_rc_low | vmax_mc | 1.62 |  |  |
| ss_rc_low | vmax_mp | 1.785 |  |  |
| ss_rc_low | vmax_mk | 2.001 |  |  |
| ss_rc_low | vmax_md | 1.624 |  |  |
| ss_rc_low | vmax_mu | 1.792 |  |  |
| ss_rc_low | vmax_mt | 1.785 |  |  |
| ss_rc_low | vmax_mb | 1.6 |  |  |
| ss_rc_low | vmax_my | 1.794 |  |  |
| ss_rc_low | vmax_mz | 1.644 |  |  |
| ss_rc_low | vmax_cb | 1.62 |  |  |
| ss_rc_low | stress_over | 0 |  |  |
| ss_rc_low | gate_max_v | 2.795 |  |  |
| ss_rc_low | well_max_v | 2.795 |  |  |
| ss_rc_low | idd_ua | 0.09306 |  |  |
| ss_rc_low | over_ns | 0 |  |  |
| ff_rc_high | vup | 1.2 |  |  |
| ff_rc_high | vdown | 0.6 |  |  |
| ff_rc_high | settle_pct | 0.0001667 |  |  |
| ff_rc_high | settle_pct | 0 |  |  |
| ff_rc_high | boost_v | 1.951 |  |  |
| ff_rc_high | vmax_ms | 2.116 |  |  |
| ff_rc_high | vmax_mc | 1.98 |  |  |
| ff_rc_high | vmax_mp | 2.048 |  |  |
| ff_rc_high | vmax_mk | 2.037 |  |  |
| ff_rc_high | vmax_md | 1.98 |  |  |
| ff_rc_high | vmax_mu | 2.1 |  |  |
| ff_rc_high | vmax_mt | 2.048 |  |  |
| ff_rc_high | vmax_mb | 1.958 |  |  |
| ff_rc_high | vmax_my | 2.001 |  |  |
| ff_rc_high | vmax_mz | 2.002 |  |  |
| ff_rc_high | vmax_cb | 1.98 |  |  |
| ff_rc_high | stress_over | 2 |  |  |
| ff_rc_high | gate_max_v | 3.152 |  |  |
| ff_rc_high | well_max_v | 3.152 |  |  |
| ff_rc_high | idd_ua | 0.1453 |  |  |
| ff_rc_high | over_ns | 3.4 |  |  |

Command, for each corner:

```
signoff sim benches/crossings.toml bootsw_stress --corner CORNER
```

## trim_array: trim array steps

| corner | figure | value | row | verdict |
|---|---|---|---|---|
| ss_cold | cs1_pf | 2.256 |  |  |
| ss_cold | divider_ua | 5.007 |  |  |
| ss_cold | lsb_mv | 0.5433 |  |  |
| ss_cold | code0_mv | -17.38 |  |  |
| ss_cold | code32_mv | 0.0002397 | trim_zero | meets |
| ss_cold | code63_mv | 16.84 |  |  |
| ss_cold | step_min_lsb | 0.999 | trim_step_min | meets |
| ss_cold | step_max_lsb | 1.001 | trim_step_max | meets |
| ss_cold | step_err_lsb | 0.001305 |  |  |
| ff_hot_low | cs1_pf | 1.758 |  |  |
| ff_hot_low | divider_ua | 6.136 |  |  |
| ff_hot_low | lsb_mv | 0.4663 |  |  |
| ff_hot_low | code0_mv | -14.92 |  |  |
| ff_hot_low | code32_mv | -0.000187 | trim_zero | meets |
| ff_hot_low | code63_mv | 14.45 |  |  |
| ff_hot_low | step_min_lsb | 0.9987 | trim_step_min | meets |
| ff_hot_low | step_max_lsb | 1.001 | trim_step_max | meets |
| ff_hot_low | step_err_lsb | 0.001276 |  |  |
| ss_hot | cs1_pf | 2.256 |  |  |
| ss_hot | divider_ua | 4.753 |  |  |
| ss_hot | lsb_mv | 0.5433 |  |  |
| ss_hot | code0_mv | -17.38 |  |  |
| ss_hot | code32_mv | 0.0001269 | trim_zero | meets |
| ss_hot | code63_mv | 16.84 |  |  |
| ss_hot | step_min_lsb | 0.9985 | trim_step_min | meets |
| ss_hot | step_max_lsb | 1.002 | trim_step_max | meets |
| ss_hot | step_err_lsb | 0.00152 |  |  |
| ss_rc_low | cs1_pf | 1.758 |  |  |
| ss_rc_low | divider_ua | 6.67 |  |  |
| ss_rc_low | lsb_mv | 0.4662 |  |  |
| ss_rc_low | code0_mv | -14.92 |  |  |
| ss_rc_low | code32_mv | 0.0002505 | trim_zero | meets |
| ss_rc_low | code63_mv | 14.45 |  |  |
| ss_rc_low | step_min_lsb | 0.9988 | trim_step_min | meets |
| ss_rc_low | step_max_lsb | 1.002 | trim_step_max | meets |
| ss_rc_low | step_err_lsb | 0.001932 |  |  |
| ff_rc_high | cs1_pf | 2.256 |  |  |
| ff_rc_high | divider_ua | 4.605 |  |  |
| ff_rc_high | lsb_mv | 0.5433 |  |  |
| ff_rc_high | code0_mv | -17.38 |  |  |
| ff_rc_high | code32_mv | 2.279e-05 | trim_zero | meets |
| ff_rc_high | code63_mv | 16.84 |  |  |
| ff_rc_high | step_min_lsb | 0.9992 | trim_step_min | meets |
| ff_rc_high | step_max_lsb | 1 | trim_step_max | meets |
| ff_rc_high | step_err_lsb | 0.0007505 |  |  |

Command, for each corner:

```
signoff sim benches/crossings.toml trim_array --corner CORNER
```

## ota1_noise: ota1 noise at the modulator input

| corner | figure | value | row | verdict |
|---|---|---|---|---|
| ss_cold | top_plate_factor | 1.373 |  |  |
| ss_cold | band_lo_hz | 10 |  |  |
| ss_cold | band_hi_hz | 1e+04 |  |  |
| ss_cold | divider_nv | 0.000962 |  |  |
| ss_cold | all_sources_uv | 6.381 |  |  |
| ss_cold | noise_bw_mhz | 37.11 |  |  |
| ss_cold | thermal_density_uv | 1.017 |  |  |
| ss_cold | thermal_uv | 5.48 | ota1_thermal | meets |
| ss_cold | flicker_uv | 6.3 | ota1_flicker | meets |
| ff_hot_low | top_plate_factor | 1.34 |  |  |
| ff_hot_low | band_lo_hz | 10 |  |  |
| ff_hot_low | band_hi_hz | 1e+04 |  |  |
| ff_hot_low | divider_nv | 0.001545 |  |  |
| ff_hot_low | all_sources_uv | 6.902 |  |  |
| ff_hot_low | noise_bw_mhz | 32.81 |  |  |
| ff_hot_low | thermal_density_uv | 1.343 |  |  |
| ff_hot_low | thermal_uv | 6.801 | ota1_thermal | meets |
| ff_hot_low | flicker_uv | 6.771 | ota1_flicker | meets |
| ss_hot | top_plate_factor | 1.373 |  |  |
| ss_hot | band_lo_hz | 10 |  |  |
| ss_hot | band_hi_hz | 1e+04 |  |  |
| ss_hot | divider_nv | 0.001575 |  |  |
| ss_hot | all_sources_uv | 7.089 |  |  |
| ss_hot | noise_bw_mhz | 29.23 |  |  |
| ss_hot | thermal_density_uv | 1.398 |  |  |
| ss_hot | thermal_uv | 6.683 | ota1_thermal | meets |
| ss_hot | flicker_uv | 6.95 | ota1_flicker | meets |
| ss_rc_low | top_plate_factor | 1.34 |  |  |
| ss_rc_low | band_lo_hz | 10 |  |  |
| ss_rc_low | band_hi_hz | 1e+04 |  |  |
| ss_rc_low | divider_nv | 0.001097 |  |  |
| ss_rc_low | all_sources_uv | 6.177 |  |  |
| ss_rc_low | noise_bw_mhz | 41.72 |  |  |
| ss_rc_low | thermal_density_uv | 0.9829 |  |  |
| ss_rc_low | thermal_uv | 5.614 | ota1_thermal | meets |
| ss_rc_low | flicker_uv | 6.098 | ota1_flicker | meets |
| ff_rc_high | top_plate_factor | 1.371 |  |  |
| ff_rc_high | band_lo_hz | 10 |  |  |
| ff_rc_high | band_hi_hz | 1e+04 |  |  |
| ff_rc_high | divider_nv | 0.001233 |  |  |
| ff_rc_high | all_sources_uv | 7.106 |  |  |
| ff_rc_high | noise_bw_mhz | 29.59 |  |  |
| ff_rc_high | thermal_density_uv | 1.369 |  |  |
| ff_rc_high | thermal_uv | 6.586 | ota1_thermal | meets |
| ff_rc_high | flicker_uv | 6.972 | ota1_flicker | meets |

Command, for each corner:

```
signoff sim benches/crossings.toml ota1_noise --corner CORNER
```

## int1_settle: int1 settling, extracted

| corner | figure | value | row | verdict |
|---|---|---|---|---|
| ss_cold | vpos | -0.4049 |  |  |
| ss_cold | vposr | -0.4047 |  |  |
| ss_cold | vposr0 | -0.6805 |  |  |
| ss_cold | vneg | 0.5608 |  |  |
| ss_cold | vnegr | 0.5608 |  |  |
| ss_cold | vnegr0 | 0.8281 |  |  |
| ss_cold | preset_pos_v | -0.6805 |  |  |
| ss_cold | step_pos_v | 0.2758 |  |  |
| ss_cold | preset_neg_v | 0.8281 |  |  |
| ss_cold | step_neg_v | -0.2672 |  |  |
| ss_cold | err_pct | 0.07781 | settle | meets |
| ss_cold | err_pct | 0.03043 | settle | meets |
| ff_hot_low | vpos | -0.488 |  |  |
| ff_hot_low | vposr | -0.4878 |  |  |
| ff_hot_low | vposr0 | -0.7665 |  |  |
| ff_hot_low | vneg | 0.4794 |  |  |
| ff_hot_low | vnegr | 0.4794 |  |  |
| ff_hot_low | vnegr0 | 0.7395 |  |  |
| ff_hot_low | preset_pos_v | -0.7665 |  |  |
| ff_hot_low | step_pos_v | 0.2787 |  |  |
| ff_hot_low | preset_neg_v | 0.7395 |  |  |
| ff_hot_low | step_neg_v | -0.2601 |  |  |
| ff_hot_low | err_pct | 0.07897 | settle | meets |
| ff_hot_low | err_pct | 0.004882 | settle | meets |
| ss_hot | vpos | -0.3979 |  |  |
| ss_hot | vposr | -0.3976 |  |  |
| ss_hot | vposr0 | -0.6751 |  |  |
| ss_hot | vneg | 0.5639 |  |  |
| ss_hot | vnegr | 0.5639 |  |  |
| ss_hot | vnegr0 | 0.8329 |  |  |
| ss_hot | preset_pos_v | -0.6751 |  |  |
| ss_hot | step_pos_v | 0.2775 |  |  |
| ss_hot | preset_neg_v | 0.8329 |  |  |
| ss_hot | step_neg_v | -0.269 |  |  |
| ss_hot | err_pct | 0.1064 | settle | misses |
| ss_hot | err_pct | 0.001078 | settle | meets |
| ss_rc_low | vpos | -0.4349 |  |  |
| ss_rc_low | vposr | -0.4347 |  |  |
| ss_rc_low | vposr0 | -0.7105 |  |  |
| ss_rc_low | vneg | 0.5246 |  |  |
| ss_rc_low | vnegr | 0.5247 |  |  |
| ss_rc_low | vnegr0 | 0.7938 |  |  |
| ss_rc_low | preset_pos_v | -0.7105 |  |  |
| ss_rc_low | step_pos_v | 0.2758 |  |  |
| ss_rc_low | preset_neg_v | 0.7938 |  |  |
| ss_rc_low | step_neg_v | -0.2691 |  |  |
| ss_rc_low | err_pct | 0.1081 | settle | misses |
| ss_rc_low | err_pct | 0.0427 | settle | meets |
| ff_rc_high | vpos | -0.4469 |  |  |
| ff_rc_high | vposr | -0.4468 |  |  |
| ff_rc_high | vposr0 | -0.7215 |  |  |
| ff_rc_high | vneg | 0.5214 |  |  |
| ff_rc_high | vnegr | 0.5214 |  |  |
| ff_rc_high | vnegr0 | 0.788 |  |  |
| ff_rc_high | preset_pos_v | -0.7215 |  |  |
| ff_rc_high | step_pos_v | 0.2747 |  |  |
| ff_rc_high | preset_neg_v | 0.788 |  |  |
| ff_rc_high | step_neg_v | -0.2665 |  |  |
| ff_rc_high | err_pct | 0.04074 | settle | meets |
| ff_rc_high | err_pct | 0.007129 | settle | meets |

Command, for each corner:

```
signoff sim benches/crossings.toml int1_settle --corner CORNER
```

## dsm_dc: whole modulator at 0.8 of full scale

| corner | figure | value | row | verdict |
|---|---|---|---|---|
| ss_cold | idd_ua | 248.5 |  |  |
| ss_cold | sum1_cm_v | 1.196 |  |  |
| ss_cold | out1_cm_v | 0.9087 |  |  |
| ss_cold | sum2_cm_v | 1.186 |  |  |
| ss_cold | out2_cm_v | 0.9033 |  |  |
| ss_cold | ones | 0.901 | ones at 0.8 FS | meets |
| ss_cold | against_int2 | 0 | decisions | meets |
| ff_hot | idd_ua | 278 |  |  |
| ff_hot | sum1_cm_v | 1.194 |  |  |
| ff_hot | out1_cm_v | 0.8971 |  |  |
| ff_hot | sum2_cm_v | 1.195 |  |  |
| ff_hot | out2_cm_v | 0.8938 |  |  |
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
| tt | int1_peak_v | 0.7827 |  |  |
| tt | int2_peak_v | 1.307 |  |  |
| tt | recovery_cycles | 0 |  |  |
| tt | ones_after | 0.75 |  |  |

Command, for each corner:

```
signoff sim benches/crossings.toml dsm_overload --corner CORNER
```

## Misses

- quant_compare.lead_1mv_ns = -0.0627632 at ff_hot_low (row quant_vs_plain_1mv)
- quant_compare.lead_1mv_ns = -0.0627632 at ff_hot_low (row quant_vs_plain_1mv)
- quant_compare.lead_10uv_ns = -0.0553942 at ff_hot_low (row quant_vs_plain_10uv)
- quant_compare.lead_10uv_ns = -0.0553942 at ff_hot_low (row quant_vs_plain_10uv)
- quant_compare.lead_1mv_ns = -0.0696066 at ss_hot (row quant_vs_plain_1mv)
- quant_compare.lead_1mv_ns = -0.0696066 at ss_hot (row quant_vs_plain_1mv)
- quant_compare.lead_10uv_ns = -0.099361 at ss_hot (row quant_vs_plain_10uv)
- quant_compare.lead_10uv_ns = -0.099361 at ss_hot (row quant_vs_plain_10uv)
- quant_compare.lead_1mv_ns = -0.036907 at ff_rc_high (row quant_vs_plain_1mv)
- quant_compare.lead_1mv_ns = -0.036907 at ff_rc_high (row quant_vs_plain_1mv)
- quant_compare.lead_10uv_ns = -0.0447062 at ff_rc_high (row quant_vs_plain_10uv)
- quant_compare.lead_10uv_ns = -0.0447062 at ff_rc_high (row quant_vs_plain_10uv)
- quant_compare.lead_1mv_ns = -0.0080915 at fs_cold (row quant_vs_plain_1mv)
- quant_compare.lead_1mv_ns = -0.0080915 at fs_cold (row quant_vs_plain_1mv)
- int1_settle.err_pct = 0.106415 at ss_hot (row settle)
- int1_settle.err_pct = 0.108085 at ss_rc_low (row settle)
