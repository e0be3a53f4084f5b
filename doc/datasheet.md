# Datasheet: second-order delta-sigma modulator, SKY130, 1.8 V

The IP is a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator
for bridge and thermopile channels. It samples at 2.56 MHz with an oversampling ratio of 128, so
its signal band is 10 kHz, and a 6-bit capacitor trim array, set by a start-up search in logic,
cancels the offset of its first integrator. The quantizer is a dual strong-arm comparator with a
NOR output latch. Every analog block is a transistor-level subcircuit on the SKY130 kit, and the
first integrator is drawn. The first integrator can be chopped with a period of 64 cycles (CHOP), and the whole
modulator can be powered down to a leakage current (PD).

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.62 | 1.8 | 1.98 | V |
| temperature | -20 | 27 | 85 | C |
| sampling clock CLK | | 2.56 | | MHz |
| reference VREFP | | 1.2 | | V |
| reference VREFN | | 0.6 | | V |
| common mode VCM, input common mode | | 0.9 | | V |
| bias current into IBIAS | | 10 | | uA |
| differential input | -480 | | +480 | mV |

Full scale is the 0.6 V differential reference, so an input of x volts gives a ones density of
0.5 + x/1.2 V. The largest specified input is 0.8 of full scale (480 mV).

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | supply and ground |
| VINP, VINN | input | differential input |
| VREFP, VREFN | input | reference |
| VCM | input | common-mode level |
| IBIAS | input | bias current, pushed in |
| CLK | input | sampling clock, phase 1 while high, phase 2 while low |
| SHORT | input | high shorts the sampled input, for the offset search |
| CHOP | input, static | high chops the first integrator's OTA, with a period of 64 cycles |
| PD | input, static | high powers the modulator down, DOUT low |
| TRIM5 to TRIM0 | input | trim code, 32 is zero |
| DOUT | output | bit stream, valid on the falling edge of CLK |

The calibration logic (`rtl/cal.sv`) drives SHORT and TRIM from DOUT and CLK. Its ports are
clk, rst_n, dout, pd, trim[5:0], short and done. It keeps its code through a power-down, and
starts its search again if PD rises before done.

## Performance

Every row at each corner, with the view that gave it and its bench. "Model" is the real-number
loop model with its parameters from block runs at that corner, "schematic" the block netlists
with estimated wire loads, and "extracted int1" the drawn int1 extracted by Magic (capacitance
only, parallel fingers joined) with every other block as a schematic. The corners are tt
(1.8 V, 27 C), ss_cold (1.62 V, -20 C, resistors and capacitors high) and ff_hot (1.98 V,
85 C, low). Rows marked "own" are the project's beyond the specification.

<!-- results table: written by scripts/results_table.py -->
| row | of | limit | tt | ss_cold | ff_hot | view | bench |
|---|---|---|---|---|---|---|---|
| sndr | specification | at least 78 dB | 82.05 dB | 82.25 dB | 81.48 dB | model | model |
| sndr_stretch | specification | stretch, at least 84 dB | 82.05 dB | 82.25 dB | 81.48 dB | model | model |
| pm_ota1 | specification | at least 55 deg | 67.36, 78.06 deg | 68.83, 81.32 deg | 66.14, 75.26, 66.14 deg | schematic | int1_loop |
| pm_ota2 | specification | at least 55 deg | 68.03, 82.03 deg | 69.97, 85.58 deg | 66.5, 79.28 deg | schematic | int2_loop |
| pm_cm1 | specification | at least 50 deg | 97.84, 97.05 deg | 96.46, 96.28 deg | 100.4, 99.63 deg | schematic | int1_loop |
| pm_cm2 | specification | at least 50 deg | 96.6, 96.76 deg | 94.3, 94.88 deg | 101.6, 102.2 deg | schematic | int2_loop |
| tdecide | specification | at most 4 ns, at ss_cold |  | 0.9542, 0.9547 ns |  | schematic | quant_delay |
| qoffset_stretch | specification | stretch, at most 8 mV, 30 samples | 3.716 mV |  |  | schematic | quant_offset |
| ones_tt | specification | 0.725 to 0.775, at tt | 0.7448 |  |  | extracted int1 | dsm_dc |
| ones | specification | 0.725 to 0.775 | 0.7448 | 0.75 | 0.75 | extracted int1 | dsm_dc |
| idd | specification | at most 560 uA, at tt | 275.6 uA |  |  | extracted int1 | dsm_dc |
| offset_trimmed | specification | -1 to 1 mV, 20 samples | -0.2556 to 0.264 mV | -0.304 to 0.2277 mV | -0.3385 to 0.2485 mV | model and logic | trim |
| offset_untrimmed | specification | stretch, -16 to 16 mV, 20 samples | -0.5316 to 0.671 mV | -0.5344 to 0.6771 mV | -0.5413 to 0.6781 mV | model and logic | trim |
| ones_model | specification | stretch, 0.725 to 0.775, at tt | 0.7448 |  |  | model | model |
| cal_bench | specification | at most 0, at tt | 0 |  |  | logic | cal_sim |
| cal_reset | specification | at most 0, at tt | 0 |  |  | logic | cal_sim |
| cal_route | specification | at most 0, at tt | 0 |  |  | routed logic | cal_flow |
| cal_setup_slow | specification | at least 0 ns, at tt | 19.15 ns |  |  | routed logic | cal_flow |
| cal_hold_slow | specification | at least 0 ns, at tt | 0.572 ns |  |  | routed logic | cal_flow |
| cal_setup_fast | specification | at least 0 ns, at tt | 19.61 ns |  |  | routed logic | cal_flow |
| cal_hold_fast | specification | at least 0 ns, at tt | 0.104 ns |  |  | routed logic | cal_flow |
| decisions | own | at most 0 | 0 | 0 | 0 | extracted int1 | dsm_dc |
| int1_offset_range | own | -13.4 to 13.4 mV, 20 samples | -0.5316 to 0.671 mV | -0.5344 to 0.6771 mV | -0.5413 to 0.6781 mV | schematic | int1_offset |
| chop_residual | own | -50 to 50 uV, 2 samples, at tt | 30.67 to 30.81 uV |  |  | extracted int1 | int1_toggle_charge |
| chop_known_charge | own | -10 to 10 %, 2 samples, at tt | -5.652 to -5.65 % |  |  | extracted int1 | int1_toggle_charge |
| ota1_thermal | own | at most 8 uV | 5.925 uV | 5.363 uV | 6.642 uV | schematic | ota1_noise |
| ota1_flicker | own | at most 8 uV | 6.36 uV | 6.206 uV | 6.66 uV | schematic | ota1_noise |
| bootsw_over | own | at most 0.5 ns | 0 ns | 0 ns | 0 to 0.45 ns (7 values) | schematic | bootsw_stress |
| quant_vs_plain_1mv | own | at least 0 ns, at ss_cold |  | 0.05769 ns |  | schematic | quant_compare |
| quant_vs_plain_10uv | own | at least 0 ns, at ss_cold |  | 0.2298 ns |  | schematic | quant_compare |
| trim_step_min | own | at least 0.5 LSB | 0.9997 LSB | 0.9996 LSB | 0.9992 LSB | schematic | trim_array |
| trim_step_max | own | at most 1.5 LSB | 1.001 LSB | 1 LSB | 1 LSB | schematic | trim_array |
| trim_zero | own | -0.25 to 0.25 mV | 0.0002741 mV | 0.0002264 mV | -0.0001122 mV | schematic | trim_array |
| sndr_goal | own | at least 0 dB | 1.05 dB | 1.25 dB | 0.48 dB | model | model |
| sndr_chop_goal | own | at least 0 dB | 1.06 dB | 1.57 dB | 0.45 dB | model | model |
| toggle_hold | own | at least 0.3 ns | 0.568 to 0.871 ns (13 values) | 0.859 to 1.317 ns (12 values) | 0.52 to 0.703 ns (12 values) | schematic | clkgen_check |
| chop_half_period | own | 32 to 32 cycles | 32 cycles | 32 cycles | 32 cycles | schematic | clkgen_check |
| chop_first_toggle | own | 32 to 32 cycles | 32 cycles | 32 cycles | 32 cycles | schematic | clkgen_check |
| chop_static_low | own | at most 0 toggles | 0 toggles | 0 toggles | 0 toggles | schematic | clkgen_check |
| chop_static_pd | own | at most 0 toggles | 0 toggles | 0 toggles | 0 toggles | schematic | clkgen_check |
| settle | specification | at most 0.1 %, at ss_cold |  | 0.01736, 0.01492 % |  | extracted int1 | int1_settle |
| settle_chop | own | at most 0.1 %, at ss_cold |  | 0.00515, 0.03869 % |  | extracted int1 | int1_settle_chop |
| settle_goal | own | at most 0.05 % | 0.002625, 0.0136 % | 0.01736, 0.01492 % | 0.004854, 0.004488 % | extracted int1 | int1_settle |
| settle_goal_chop | own | at most 0.05 % | 0.0002905, 0.004257 % | 0.00515, 0.03869 % | 0.000472, 0.01174 % | extracted int1 | int1_settle_chop |
| area | own | at most 80000 um2 | 7.891e+04 um2 |  |  | layout of int1 | int1 |
| idd_pd | own | at most 1 uA, at tt | 0.1219 uA |  |  | extracted int1 | dsm_pd_chop |
| ones_chop | own | 0.725 to 0.775 | 0.75 | 0.75 | 0.75 | extracted int1 | dsm_pd_chop |
| decisions_chop | own | at most 0 | 0 | 0 | 0 | extracted int1 | dsm_pd_chop |

Figures from CI on commit df70aae (.ci/run in a fresh clone, empty HOME, 4,341 s on 8 cores, two simulations of make chop-offset beside it).
<!-- end of results table -->

The offset rows of the trim search have no value in that run, because `int1_offset` stopped on
one sample at ff_hot on a guard that has since been mended; `signoff sim` of the trim bench on
the same circuit read an offset after trim of -0.42 mV to +0.23 mV over 20 samples at tt.

## Modes

### Chopped first integrator

CHOP high chops the first integrator's OTA with a period of 64 clock cycles (40 kHz). Three
choppers (at the input pair's gates, at the folding nodes and at the sinks) swap every 32 cycles
at the start of phase 1, while the OTA is not integrating, so the offset and flicker noise of
every device that carries signal current leave at 40 kHz and its odd harmonics, outside the band
and on nulls of a sinc3 decimator at 128 x 2^k. The first swap comes at the 32nd clock cycle
after CHOP rises or PD falls. CHOP low leaves the choppers closed in their straight state. Raise
CHOP in phase 2 (CLK low) and after the supply is up, or hold PD through the ramp.

The period is long because every pair of swaps leaves a net charge in the integrating
capacitor, and that charge divides over the cycles of a period. CI reads it as an offset at the
input (`chop_residual`, two mismatch samples at tt, +30.8 uV and +30.7 uV on the extracted
int1), against the project's aim of 50 uV. A further part of the chopped offset, which the
period does not set, read -50.5 uV and -16.1 uV on two samples (schematic, tt), and its source
is not found, so the chopped offset is open. The toggle part drifts by 0.016 uV/C to
0.023 uV/C from -20 C to 85 C on three samples, against 0.11 uV/C to 0.14 uV/C for the plain
offset (`make drift`, tt). Settling is judged in the cycle after each swap in both directions
(rows `settle_chop` and `settle_goal_chop`).

A trim code holds only in the CHOP state in which it was found, so the calibration logic
searches again on every change of CHOP (Calibration sequence).

### Power-down

PD high opens the IBIAS pin, clamps every bias line to its rail, holds both clock phases and
the comparator clock low, opens the trim divider and holds DOUT low. The calibration logic keeps
its trim code.

| quantity | tt | ss_cold | ff_hot | view |
|---|---|---|---|---|
| supply current with PD high, bias current counted | 0.122 uA | 0.059 uA | 9.05 uA | extracted int1 |
| supply current with CHOP high, after PD falls | 276.0 uA | 261.5 uA | 298.6 uA | extracted int1 |
| ones density over cycles 65 to 256 after PD falls, +300 mV, CHOP high | 0.750 | 0.750 | 0.750 | extracted int1 |

When PD falls, the bias and the common-mode loops settle within 64 cycles: the ones density
counted from cycle 65, over three whole chopper periods, is within the row's 0.025 of 0.75, and
no decision goes against int2 (dsm_pd_chop in CI, commit df70aae). CHOP high costs 0.3 uA at tt
(276.0 uA against the 275.6 uA of `dsm_dc` with CHOP low). With PD high at ff_hot the supply
current is leakage, most of it in the clock generator's wide drivers and the quantizer.

## Calibration sequence

After rst_n is released, the calibration logic holds SHORT high, so the modulator sees only its
own offset plus the trim, and searches the trim code from the MSB. Each of six steps sets the
next bit, waits 64 cycles, counts DOUT's ones over 8,192 cycles and keeps the bit while the count
is below 4,096. A seventh count at the found code plus one (at code 0 when no bit was kept)
rounds the result to the code whose count lies nearer 4,096. The logic then drops SHORT, holds
TRIM and raises done. Every change of CHOP, before or after done, starts the search again from
the MSB with SHORT high, because the chopper removes ota1's offset that a code found with CHOP
low cancels. Each count holds exactly 128 chopper periods. The search takes 7 x 8,256 = 57,792 cycles, 22.58 ms at 2.56 MHz. One
count is 0.146 mV at the input and one trim step about 0.5 mV (0.466 mV at ff_hot to 0.543 mV at
ss_cold), so a search leaves at most half a step plus a count or so. DOUT is valid on the falling
edge of CLK, where the logic samples it, and every register of the logic moves on that edge.

![Trim search of one sample](trim_search.png)

The search of the first mismatch sample at tt (trim bench, CI of commit 83900de): int1's offset of +0.042 mV ends
at code 32 with +0.111 mV left, since code 31 would leave -0.40 mV.

## Signal

The plots of this section and the trim search above were made by `make datasheet` from the CI
run of commit 83900de, before the choppers, the power-down and the compact int1, and have not
been made again. The model's figures of this circuit are in the performance table.

![Model output spectrum at ff_hot](model_spectrum.png)

The model's output spectrum for a -6 dBFS 1 kHz sine at ff_hot, the corner with the lowest SNDR
(80.07 dB over 131,072 cycles in that run, with the sampled noise taken as 8kT/Cs1). On this
circuit the same record reads 81.60 dB with the `.noise` estimate, and the mean of four records
81.48 dB with CHOP low and 81.45 dB with CHOP high (CI, commit df70aae). The noise rises at 40 dB
a decade above the band, as the second-order loop shapes it.

![Ones density and int2 swing against DC input](ones_vs_input.png)

Ones density against DC input from the model at three corners (`make model-sweep`), with the
transistor points of `dsm_dc` at +0.5 of full scale (CI). The model follows 0.5 + x/2 within
0.0003 from -0.95 to +0.95 of full scale. int2's peak stays below the OTAs' designed swing of
0.7 V differential up to 0.9 of full scale, past the specified 0.8.

![Quantizer decision time](quant_decision.png)

Decision time of the dual strong-arm quantizer against input size, beside a plain strong-arm of
the same input pair and tail, at tt and ss_cold (schematic, `signoff sim signoff/dsm.toml
quant_compare --at vin=...`, 14 runs made by `make datasheet`). At ss_cold the dual strong-arm
leads by 0.04 ns at 10 mV to 0.23 ns at 10 uV. At tt it trails by 0.004 ns to 0.05 ns.

![int1 layout](int1_layout.png)

The drawn first integrator, 232.4 um by 339.6 um (78,913 um2): ota1 with its choppers and the
switches in rows on one axis above, the common-centroid array of Cs1 and Ci1 inside its dummy
ring below (`make layout-png`).

## Held assumptions

- The benches supply the reference (VREFP, VREFN, VCM) from ideal sources through 10 ohm, and the
  bias current from a PMOS mirror on the measured supply whose reference leg takes an ideal
  10 uA. Their noise is not in the model.
- ngspice has no periodic noise analysis, so ota1's thermal and flicker noise are estimates from
  `.noise` of ota1 in its integrating-phase network, referred to the input through the top-plate
  factor. The sampled noise of int1's switches, Cs1 and the trim array is an estimate from
  `.noise` of that network in each phase with the phases held, integrated to the charge
  variance at the end of the phase and referred to the input through Cs1, about 4kT/Cs1 a
  sample in all. The trim divider's own noise is counted in phase 2 only.
- The model holds the quantizer's offset at 18 mV (three times its design sigma) and each
  integrator's output within 0.7 V differential. Its quantizer has no noise or metastability. In
  chop mode it flips the sign of ota1's offset and flicker every 32 cycles and takes 1e-3 of
  int1's output at each flip, the leak measured on the chopper of fs/2, and adds no residual
  offset of the choppers' injection. Each mode's SNDR is the mean noise power of four records
  of 131,072 cycles.
- The mismatch runs draw ota1 and bias for int1's offset, and the trim array and its divider for
  the trim weights. Switch and Cs1 mismatch are not drawn.
- Only int1 is drawn. Its extraction is capacitance only, with the parallel fingers of each
  device joined into one instance, and every other block is simulated as a schematic with
  estimated wire loads.
- The calibration logic's timing uses the kit's Liberty nearest the supply range (1.60 V and
  1.95 V, both at -40 C), 30 mV short of the 1.98 V end.
- bootsw_over judges one bootstrapped switch alone. In the whole modulator at 1.98 V, XMK of
  int2's sampling switches stays above 1.98 V from drain to source for most of phase 1 in the
  first cycles after power-up.

## Open items

The items that stand in `signoff/pending` are open: the chopped offset, whose toggle part meets
the project's 50 uV on the samples run but whose part that the chopper period does not set is
unexplained and reached 50.5 uV on one sample; the model's chop-mode residual
and toggle loss from a bench; the crossings run on the circuit with the chopper counter; the
dual strong-arm's trail behind a plain strong-arm at four crossings; and the CI run-time budget.
