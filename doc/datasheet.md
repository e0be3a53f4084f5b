# Datasheet: second-order delta-sigma modulator, SKY130, 1.8 V

The IP is a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator
for bridge and thermopile channels. It samples at 2.56 MHz with an oversampling ratio of 128, so
its signal band is 10 kHz, and a 6-bit capacitor trim array, set by a start-up search in logic,
cancels the offset of its first integrator. The quantizer is a dual strong-arm comparator with a
NOR output latch. Every analog block is a transistor-level subcircuit on the SKY130 kit, and the
first integrator is drawn.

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
| TRIM5 to TRIM0 | input | trim code, 32 is zero |
| DOUT | output | bit stream, valid on the falling edge of CLK |

The calibration logic (`rtl/cal.sv`) drives SHORT and TRIM from DOUT and CLK. Its ports are
clk, rst_n, dout, trim[5:0], short and done.

## Performance

Every row of the specification at each corner, with the view that gave it. "Model" is the
real-number loop model with its parameters from block runs at that corner, "schematic" the block
netlists with estimated wire loads, and "extracted" int1 as drawn and extracted (capacitance
only) with every other block as a schematic. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V,
-20 C, resistors and capacitors high) and ff_hot (1.98 V, 85 C, low). Every figure comes from CI,
`.ci/run` on commit 83900de, which ran `signoff run` on `signoff/dsm.toml` and
`signoff/int1.toml` and ended in SIGNOFF PASS for both.

| row | limit | tt | ss_cold | ff_hot | view |
|---|---|---|---|---|---|
| SNDR, -6 dBFS 1 kHz, 10 kHz band (sndr) | at least 78 dB | 80.72 dB | 81.10 dB | 80.07 dB | model, extracted int1 |
| SNDR stretch (sndr_stretch) | stretch, 84 dB | 80.72 dB | 81.10 dB | 80.07 dB | model, missed |
| ones density, +300 mV (ones_tt, ones) | 0.725 to 0.775 | 0.750 | 0.750 | 0.745 | extracted int1 |
| supply current (idd) | at most 560 uA at tt | 262 uA | 249 uA | 280 uA | extracted int1 |
| int1 settling error, both signs (settle) | at most 0.1% at ss_cold | | 0.078%, 0.030% | | extracted |
| ota1 phase margin, phase 1 and 2 (pm_ota1) | at least 55 deg | 73.2, 83.6 | 75.0, 87.2 | 71.7, 80.6 | schematic |
| ota2 phase margin, phase 1 and 2 (pm_ota2) | at least 55 deg | 68.1, 82.0 | 70.0, 85.6 | 66.5, 79.3 | schematic |
| ota1 common-mode margin (pm_cm1) | at least 50 deg | 96.3, 95.8 | 95.0, 95.3 | 98.4, 97.9 | schematic |
| ota2 common-mode margin (pm_cm2) | at least 50 deg | 96.6, 96.8 | 94.4, 94.9 | 101.7, 102.2 | schematic |
| quantizer decision, 1 mV (tdecide) | at most 4 ns at ss_cold | | 0.955 ns | | schematic |
| quantizer offset sigma, 30 samples (qoffset_stretch) | stretch, 8 mV | 3.72 mV | | | schematic |
| offset after trim, 20 samples (offset_trimmed) | within 1 mV | -0.34 to 0.20 mV | -0.29 to 0.29 mV | -0.33 to 0.29 mV | model and logic, schematic mismatch |
| offset before trim, 20 samples (offset_untrimmed) | reported | -0.79 to 0.52 mV | -0.80 to 0.53 mV | -0.79 to 0.51 mV | schematic |
| model ones density, +300 mV (ones_model) | 0.725 to 0.775 at tt | 0.750 | 0.750 | 0.745 | model |
| model against transistors (goal agree) | within 0.015 at tt | 0.000 | | | model, extracted int1 |
| calibration bench failures (cal_bench) | 0 at tt | 0 | | | logic |
| unknown outputs after reset (cal_reset) | 0 at tt | 0 | | | logic |
| routed violations (cal_route) | 0 at tt | 0 | | | routed logic |
| setup slack, slow and fast (cal_setup_slow, cal_setup_fast) | at least 0 | 19.419 ns, 19.680 ns | | | routed logic, 5% derate |
| hold slack, slow and fast (cal_hold_slow, cal_hold_fast) | at least 0 | 0.716 ns, 0.154 ns | | | routed logic, 5% derate |

The drawn int1 is 528.6 um by 549.4 um (290,419 um2), clean in KLayout's and Magic's DRC and
matched by Magic and netgen (CI). The calibration logic's slow and fast corners are the kit's
sky130hd Liberty at ss, 1.60 V, -40 C and ff, 1.95 V, -40 C, the nearest it has to the supply
range. The routed logic holds 600 cells, 75 of them flip-flops, and 184 taps in a 15,400 um2
die (`cal_flow` in CI).

The project aims at 81 dB at the worst corner, 3 dB over the limit. The model misses that by
0.28 dB at tt and 0.93 dB at ff_hot, where the sampled noise of the smaller capacitors is
largest, and meets it by 0.10 dB at ss_cold.

## Calibration sequence

After rst_n is released, the calibration logic holds SHORT high, so the modulator sees only its
own offset plus the trim, and searches the trim code from the MSB. Each of six steps sets the
next bit, waits 64 cycles, counts DOUT's ones over 8,192 cycles and keeps the bit while the count
is below 4,096. A seventh count at the found code plus one (at code 0 when no bit was kept)
rounds the result to the code whose count lies nearer 4,096. The logic then drops SHORT, holds
TRIM and raises done. The search takes 7 x 8,256 = 57,792 cycles, 22.58 ms at 2.56 MHz. One
count is 0.146 mV at the input and one trim step about 0.5 mV (0.466 mV at ff_hot to 0.543 mV at
ss_cold), so a search leaves at most half a step plus a count or so. DOUT is valid on the falling
edge of CLK, where the logic samples it, and every register of the logic moves on that edge.

![Trim search of one sample](trim_search.png)

The search of the first mismatch sample at tt (trim bench, CI): int1's offset of +0.042 mV ends
at code 32 with +0.111 mV left, since code 31 would leave -0.40 mV.

## Signal

![Model output spectrum at ff_hot](model_spectrum.png)

The model's output spectrum for a -6 dBFS 1 kHz sine at ff_hot, the corner with the lowest SNDR
(80.07 dB over 131,072 cycles, model bench in CI). The noise rises at 40 dB a decade above the
band, as the second-order loop shapes it.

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

The drawn first integrator: ota1 and its switches in rows on the left, the common-centroid
array of Cs1 and Ci1 inside its dummy ring on the right (`make layout-png`).

## Held assumptions

- The benches supply the reference (VREFP, VREFN, VCM) from ideal sources through 10 ohm, and the
  bias current from an ideal 10 uA source. Their noise is not in the model.
- ngspice has no periodic noise analysis, so ota1's thermal and flicker noise are estimates from
  `.noise` of ota1 in its integrating-phase network, referred to the input through the top-plate
  factor. The sampled noise of Cs1 and the trim array is taken as 8kT/Cs1 a sample, as the noise
  budget counts it, with the trim array's charge added. The trim divider's own noise is left out.
- The model holds the quantizer's offset at 18 mV (three times its design sigma) and each
  integrator's output within 0.7 V differential. Its quantizer has no noise or metastability.
- The mismatch runs draw ota1 and bias for int1's offset, and the trim array and its divider for
  the trim weights. Switch and Cs1 mismatch are not drawn.
- Only int1 is drawn. Its extraction is capacitance only, and every other block is simulated as a
  schematic with estimated wire loads.
- The calibration logic's timing uses the kit's Liberty nearest the supply range (1.60 V and
  1.95 V, both at -40 C), 30 mV short of the 1.98 V end.

## Open items

The following stand in `signoff/pending` as the project's own items: the 81 dB goal above, the
bootstrapped switches' device voltage of up to 2.11 V for 3.2 ns over four cycles at ff_hot,
int1's extracted settling of 0.106% and 0.108% at two crossings of the corners (ss at 85 C, and
ss with low passives), and the dual strong-arm trailing the plain one at the hot and fast
crossings.
