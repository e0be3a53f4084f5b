# Second-order delta-sigma modulator, SKY130, 1.8 V

This IP is a second-order, single-bit, fully differential switched-capacitor delta-sigma
modulator for the bridge and thermopile channels of sensor chips. It runs from one 1.8 V supply
(1.62 V to 1.98 V, -20 C to 85 C) at 2.56 MHz with an oversampling ratio of 128, so the signal
band is 10 kHz, and it aims at 78 dB SNDR. The quantizer is a dual strong-arm comparator, and a
6-bit capacitor trim array cancels the offset of the first integrator at start-up.

The loop has two delaying integrators (the Boser-Wooley form) with a1 = b1 = 0.25, a2 = 0.25 and
b2 = 0.125, which gives the noise transfer (1 - z^-1)^2. Full scale is the 0.6 V differential
reference, so a +300 mV input gives a ones density of 0.75.

```
 VINP,VINN --> int1 ------> int2 ------> quant --+--> DOUT
               ^  ^           ^            ^     |
   trimdac ----+  |           |            |     | D, DB
     ^            +--------- clkgen -------+-----+
 TRIM[5:0]                    ^   ^
                             CLK SHORT
 bias: IBIAS --> bias voltages of ota1 and ota2
```

Every analog block is a SPICE subcircuit on SKY130 devices, one block a file in `circuits/`.
The integrators sample on phase 1 (CLK high) and integrate on phase 2 (CLK low).

## Results

Each figure names its view and the run that made it. "Schematic" means the block netlists with
estimated wire loads and kit junction areas; "extracted" means int1 drawn by `layout/int1.py` and
extracted by Magic (capacitance only), with every other block as a schematic. "Model" means the
real-number model with parameters from block runs at that corner (see Model below). Rows with a
bound are the specification's; rows marked "own" are the project's.

| row | limit | tt | ss_cold | ff_hot | view | run |
|---|---|---|---|---|---|---|
| SNDR, -6 dBFS 1 kHz sine, 10 kHz band (sndr) | at least 78 dB | 80.72 dB | 81.10 dB | 80.07 dB | model, block runs on the extracted int1 | CI |
| SNDR stretch (sndr_stretch) | stretch, at least 84 dB | 80.72 dB | 81.10 dB | 80.07 dB | model | CI, missed |
| SNDR over the project's 81 dB goal (own, printed as goal_margin_db) | at least 0 dB | -0.28 dB | +0.10 dB | -0.93 dB | model | CI, missed at tt and ff_hot |
| ones density, +300 mV DC (ones_tt, ones) | 0.725 to 0.775 | 0.750 | 0.750 | 0.745 | extracted int1 | CI |
| model ones density, same case (ones_model) | 0.725 to 0.775 at tt | 0.750 | 0.750 | 0.745 | model | CI |
| agreement, ones_model - ones_tt (goal agree) | within 0.015 at tt | 0.000 | | | model against extracted int1 | CI |
| decisions against int2 beyond 12 mV (decisions, own) | 0 | 0 | 0 | 0 | extracted int1 | CI |
| supply current (idd) | at most 560 uA at tt | 262 uA | 249 uA | 280 uA | extracted int1 | CI |
| int1 settling error, both step signs (settle) | at most 0.1% at ss_cold | | 0.0778%, 0.0304% | | extracted | CI, `signoff/int1.toml` |
| offset after the trim search, 20 samples a corner (offset_trimmed) | within 1 mV | -0.34 to 0.20 mV | -0.29 to 0.29 mV | -0.33 to 0.29 mV | model and logic, schematic mismatch runs | CI |
| offset before the search, 20 samples a corner (offset_untrimmed) | reported, within 16 mV | -0.79 to 0.52 mV | -0.80 to 0.53 mV | -0.79 to 0.51 mV | schematic | CI |
| calibration bench, failures and unknown outputs (cal_bench, cal_reset) | 0 and 0 at tt | 0, 0 | | | logic around the model | CI |
| routed violations of the calibration logic (cal_route) | 0 | 0 | | | routed, sky130hd | CI |
| calibration logic setup slack, slow and fast Liberty (cal_setup_slow, _fast) | at least 0 | 19.419 ns, 19.680 ns | | | routed, 5% derate | CI |
| calibration logic hold slack, slow and fast Liberty (cal_hold_slow, _fast) | at least 0 | 0.716 ns, 0.154 ns | | | routed, 5% derate | CI |
| ota1 phase margin, phase 1 and 2 (pm_ota1) | at least 55 deg | 73.2, 83.6 | 75.0, 87.2 | 71.7, 80.6 | schematic | CI |
| ota1 common-mode margin (pm_cm1) | at least 50 deg | 96.3, 95.8 | 95.0, 95.3 | 98.4, 97.9 | schematic | CI |
| ota2 phase margin, phase 1 and 2 (pm_ota2) | at least 55 deg | 68.1, 82.0 | 70.0, 85.6 | 66.5, 79.3 | schematic | CI |
| ota2 common-mode margin (pm_cm2) | at least 50 deg | 96.6, 96.8 | 94.4, 94.9 | 101.7, 102.2 | schematic | CI |
| quantizer decision, +1 mV and -1 mV (tdecide) | at most 4 ns at ss_cold | | 0.955 ns, 0.955 ns | | schematic | CI |
| quantizer offset sigma, 30 samples (qoffset_stretch) | stretch, at most 8 mV | 3.72 mV |  |  | schematic | CI |
| lead over a plain strong-arm, 1 mV and 10 uV (quant_vs_plain_1mv, _10uv, own) | at least 0 at ss_cold | | 0.058 ns, 0.230 ns | | schematic | CI |
| ota1 thermal noise at the input (ota1_thermal, own) | at most 8 uV | 6.06 uV | 5.48 uV | 6.81 uV | schematic, estimate from .noise | CI |
| ota1 flicker noise at the input, 10 Hz to 10 kHz (ota1_flicker, own) | at most 8 uV | 6.45 uV | 6.30 uV | 6.74 uV | schematic | CI |
| int1 offset at the input, 20 samples a corner (int1_offset_range, own) | within 13.4 mV | -0.79 to 0.52 mV | -0.80 to 0.53 mV | -0.79 to 0.51 mV | schematic | CI |
| trim step, smallest and largest, in LSB (trim_step_min, trim_step_max, own) | 0.5 to 1.5 | 0.9998, 1.0011 | 0.9990, 1.0013 | 0.9993, 1.0003 | schematic | CI |
| trim at code 32 (trim_zero, own) | within 0.25 mV | 0.0003 mV | 0.0002 mV | 0.0000 mV | schematic | CI |

Rows judged at one corner (ones_tt, ones_model, agree, idd, settle, tdecide, the calibration
rows and the quantizer comparison) show other corners only where the bench printed them. The
calibration logic's rows are judged once, at tt, because its flow closes its own slow (ss,
1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) Liberty corners. Both setup slacks are set by the
20 ns bound that the constraints put on the asynchronous reset, not by a clocked path.

"CI" is `.ci/run` on commit 83900de in a fresh clone with an empty HOME, which runs the
measurement's tests and `signoff run` on `signoff/dsm.toml` and `signoff/int1.toml` side by side.
It ended in SIGNOFF PASS for both in 2694 s (45 minutes) on 8 cores, against an aim of 30 minutes.
The whole-modulator benches on the extracted int1, three corners side by side, take most of it.
Every planted fault was caught (see Planted faults). The project's own open items, listed in
`signoff/pending`, are the 81 dB SNDR goal, the bootsw device stress at ff_hot and two misses at
crossings of the ranges.

The trim array's step is 0.504 mV at tt, 0.543 mV at ss_cold and 0.466 mV at ff_hot,
and it reaches -16.14 to +15.63 mV, -17.38 to +16.84 mV and -14.92 to +14.45 mV (`trim_array`, schematic, CI).
int1's offset at the input has a sigma of 0.37 mV at each corner, so the trim range is far wider
than the offsets that `int1_offset` finds. That bench draws the mismatch of ota1 and bias only;
switch and capacitor mismatch are not in it.

ota1 draws 165 uA at tt, over its budget of about 150 uA, because its pair runs at 48 uA a side
to keep the crossover up while a 1.15 pF load holds the noise bandwidth near 35 MHz. The whole
modulator stays far under the 560 uA limit. At tt and ff_hot the dual strong-arm is still 37 ps
to 55 ps behind the plain strong-arm (`quant_compare`, schematic), which no row judges; at ss_cold,
the corner where the plain comparator slows worst, it is ahead.

## Layout

int1 (ota1, its switches and bootstrapped switches, Cs1 and Ci1) is drawn by `layout/int1.py`,
which reads the int1, ota1 and bootsw schematics and places every device by a placement table.
`make layout` writes `build/gds/int1.gds`, and `make layout-png` renews `doc/int1_layout.png`.

- The device rows are centred on one axis, with each P-side device mirrored by its N partner.
  The input pair is common-centroid over two rows (ABBA over BAAB), and the sources, sinks and
  cascodes are interdigitated, with dummy fingers at the ends of every matched run. Every finger
  is one schematic unit, because bias and ota1 mirror 2 um units.
- Cs1 and Ci1 of both halves share one array of 40 unit MIM caps of 0.5 pF, common-centroid in
  two halves mirrored about the array's centre, inside a ring of 32 dummy units tied to VSS.
- Each row's nets run in met2 tracks to met4 spines on the right, which carry the ports. The
  capacitor array feeds the spines through met3 buses above and below it.

| figure | value | run |
|---|---|---|
| DRC, KLayout deck and Magic's full rules | 0 errors | CI, `signoff/int1.toml` |
| LVS, Magic and netgen | match | CI, `signoff/int1.toml` |
| area | 290,419 um2 (528.6 um x 549.4 um) | CI, `signoff/int1.toml` |
| planted layout fault (`tests/faults/int1_cap_assignment.patch`) | caught by LVS | CI, `signoff/int1.toml` |

The extracted int1 settles to 0.0778%, 0.0304% at ss_cold against 0.002% to 0.005% for the schematic
(`signoff sim signoff/int1.toml int1_settle --corner ss_cold --schematic`), so the drawn wiring
takes most of the margin. The phase-margin rows stay on the schematic ota1, as the specification
asks.

## Crossings

`make crossings` runs each block's shortest bench once, outside CI, at the corners where the
specification's ranges cross (slow and cold, fast and hot at 1.62 V, slow and hot, passives
against transistors, and sf and fs for the latches and the clock logic), and the whole modulator
at 0.8 of full scale and from an overload. It writes `doc/crossings.md` with each figure, its
corner and the command. The run recorded there found every block working at every crossing. It missed rows in three places, each listed in `signoff/pending`: the extracted int1 settles to 0.106% at ss_hot and 0.108% at ss_rc_low against 0.1%, the dual strong-arm trails the plain one at the hot, fast and fs crossings, and bootsw's device voltage reaches 2.1 V at 1.98 V and 85 C. The modulator converts 0.8 of full scale to a ones density of 0.901 at ss_cold and 0.901 at ff_hot (0.9 ideal, no decision against int2), and after 64 cycles at full scale its density over the first 64 cycles back at +300 mV is already 0.75 (`dsm_overload` at tt, on the layout before the boost-cap change).

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.8 V supply and ground |
| VINP, VINN | input | differential input, common mode 0.9 V, at most 0.8 of full scale |
| VREFP, VREFN | input | reference, 1.2 V and 0.6 V |
| VCM | input | common-mode level, 0.9 V |
| IBIAS | input | 10 uA bias current, pushed in |
| CLK | input | 2.56 MHz sampling clock |
| SHORT | input | high shorts the sampled input for the offset search |
| TRIM5 to TRIM0 | input | trim code, 32 is zero, (code - 32) x 0.5 mV at the input |
| DOUT | output | bit stream, valid on the falling edge of CLK |

## Blocks

| block | file | function |
|---|---|---|
| bias | `circuits/bias.spice` | bias voltages for both OTAs from IBIAS |
| ota1, ota2 | `circuits/ota1.spice`, `circuits/ota2.spice` | folded-cascode OTAs with switched-capacitor common-mode feedback, typed out by `scripts/ota.py` |
| bootsw | `circuits/bootsw.spice` | bootstrapped NMOS switch |
| quant | `circuits/quant.spice` | dual strong-arm comparator with a NOR output latch |
| clkgen | `circuits/clkgen.spice` | non-overlapping phases, early phases, comparator clock and gated switch controls |
| trimdac | `circuits/trimdac.spice` | 6-bit trim array on Cs1's top plates, typed out by `scripts/trimdac.py` |
| int1, int2 | `circuits/int1.spice`, `circuits/int2.spice` | integrators around ota1 and ota2 |
| int1 layout | `layout/int1.py` | draws int1 from its schematic into `build/gds/int1.gds` |
| dsm | `circuits/dsm.spice` | the modulator |
| cal | `rtl/cal.sv` | start-up trim search, synthesisable SystemVerilog |
| model | `model/dsm_model.sv` | real-number model of the loop |
| measure | `measure/spectrum.py` | SNDR, tone and ones density of a bit stream |

ota1 and bootsw hold devices only, because int1 draws them. int2 and the benches that hold them
as schematics add their estimated wire loads from outside, by hierarchical node names
(`xsap.cp`, `xota.foldp`).

## Model

`model/dsm_model.sv` is a real-number SystemVerilog model of the loop, one update a clock period.
Both integrators are delaying, with the pole and gain that charge balance gives at finite OTA
gain. int1 slews and then settles linearly within its window. At the input the model adds the
sampled noise of Cs1 and the trim array (8kT/Cs1 a sample, as the noise budget takes it, with
the trim array's charge on Cs1's top plates), ota1's thermal noise as white samples, its flicker
noise as a sum of eleven seeded first-order sections from 1 Hz to 100 kHz, the input offset and
the trim of the current code. The quantizer decides on int2's held output plus its offset, and
both outputs are held within 0.7 V differential, the OTAs' designed linear swing.

The `model` bench (`benches/model.py`) takes every parameter from runs at its own corner,
through signoff's header and netlist:

- a1, a2 and b2 from the MIM capacitors of the extracted int1 and of int2, each MIM size read by
  AC at the corner, with the extraction's plate-to-plate wiring added;
- both OTAs' DC gain (`benches/ota_gain.sp`);
- int1's slew rate and time constant from its largest positive step on the extracted int1, with
  int2, the trim array at code 63 and clkgen around it (`benches/int1_step.sp`). The model's
  settling window is the one that gives that step the error of the fitted tail;
- ota1's in-band thermal and flicker noise from the `ota1_noise` deck (the thermal figure is an
  estimate from `.noise`);
- the trim step from the array's bit weights (`benches/trim_weights.sp`).

It then runs a -6 dBFS 1 kHz sine over 131,072 cycles after 1,024 to settle, measures SNDR with
`measure/spectrum.py`, and runs the `dsm_dc` case (+300 mV, ones over cycles 33 to 224). The
quantizer offset is held at 18 mV, three times its design sigma. `make model-sweep` runs the
model over DC inputs from -1.0 to +1.0 of full scale at the three corners and writes
`doc/model_sweep.md`.

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| a1, a2, b2 | 0.2499, 0.2500, 0.1250 | 0.2500, 0.2528, 0.1264 | 0.2499, 0.2473, 0.1236 |
| Cs1 | 2.100 pF | 2.357 pF | 1.859 pF |
| ota1, ota2 DC gain | 68.9 dB, 64.6 dB | 69.9 dB, 66.6 dB | 65.3 dB, 60.1 dB |
| int1 slew rate (differential), time constant | 46.9 V/us, 5.99 ns | 20.1 V/us, 10.51 ns | 62.0 V/us, 5.49 ns |
| int1 settling window (model), phase 2 | 157.5 ns, 186.4 ns | 158.8 ns, 183.0 ns | 161.6 ns, 187.4 ns |
| sampled noise, Cs1 and trim array, in band | 12.55 uV | 10.98 uV | 14.44 uV |
| ota1 thermal, flicker in band | 6.06 uV, 6.45 uV | 5.48 uV, 6.30 uV | 6.81 uV, 6.74 uV |
| trim step | 0.504 mV | 0.543 mV | 0.466 mV |
| int1, int2 peak at -6 dBFS (differential) | 0.409 V, 0.174 V | 0.407 V, 0.174 V | 0.407 V, 0.171 V |
| SNDR | 80.72 dB | 81.10 dB | 80.07 dB |

All from the `model` bench in CI. The largest step in normal operation, 0.225 V, stays within
int1's linear range (slew rate times time constant, 0.21 V to 0.34 V), so its settling leaves a
gain error only. The sampled-noise line counts 8kT/Cs1 a sample, as the noise budget does;
the two phases of a differential integrator give 4kT/Cs1 in the usual analysis, so the model's
SNDR is a low estimate. The sweep keeps the ones density within 0.0003 of the ideal from -0.95
to +0.95 of full scale at every corner, and int2 reaches the model's 0.7 V limit only at 0.95
of full scale and beyond (`doc/model_sweep.md`).

## Calibration

`rtl/cal.sv` trims int1's offset at start-up. After reset it holds SHORT high, so the modulator
sees only its own offset plus the trim, and it searches the trim code from the MSB. Each step
sets the next bit, waits 64 cycles for the loop to settle, counts DOUT's ones over 8,192 cycles
and keeps the bit while the count is below 4,096. A seventh count at the found code plus one
rounds the result, and the code whose count lies nearer 4,096 is kept. When no bit was kept,
code 1 was already counted in the sixth step, so the seventh count is made at code 0. cal then
drops SHORT, holds TRIM and raises done. Every register moves on the falling edge of CLK, while
DOUT holds its decision.

| port | direction | function |
|---|---|---|
| clk | input | the modulator's CLK |
| rst_n | input | asynchronous reset, active low |
| dout | input | DOUT, sampled on the falling edge of clk |
| trim[5:0] | output | TRIM5 to TRIM0, 32 (zero trim) in reset |
| short | output | SHORT, high from reset until done |
| done | output | high once the code is held |

| state | cycles | trim |
|---|---|---|
| SETTLE | 64 | the step's trial code |
| COUNT | 8,192 | the step's trial code |
| FINISHED | until reset | the found code |

Six bit steps and the rounding step take 7 x (64 + 8,192) = 57,792 cycles, 22.58 ms at
2.56 MHz. One count is 0.146 mV at the input (1.2 V over 8,192 cycles), so one trim step of
about 0.5 mV is 3.4 counts.

The `cal_sim` bench (`benches/cal_sim.sv`, run by `make cal-sim`) searches around the model with
noise on, with an ideal trim table and with unequal bit weights: offsets a quarter step either
side of half-step points at both range ends and mid-range, beyond both ends, at zero, a reset in
the middle of a count, and a reset from time zero that counts any unknown output. Each search is
checked against its own counts of DOUT, against the nearest code of the table, and for the
sequence of SHORT, done and TRIM. Where the two candidate counts of the rounding step tie, either
code is accepted, because one count can err by about one count from the integrators' states at
the window ends.

The `trim` bench (`benches/trim.py`) runs one mismatch sample at a time: int1's offset from the
`int1_offset` deck, the array's code-0 level and bit weights from `benches/trim_weights.sp`, and
ota1's noise, then the search in `rtl/cal.sv` around the model with that offset, table and noise.

`flow/run.sh` (`make flow`) takes `rtl/cal.sv` through the stock OpenROAD flow for sky130hd with
its slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) Liberty, the kit's nearest to the
specification's supply ends, and reads each corner's slack in OpenSTA on the routed netlist and
SPEF with one corner loaded and a 5% derate. The `cal_flow` bench runs it.

## Spectrum measurement

`measure/spectrum.py FILE --fs HZ --band HZ --length N` reads a bit stream of the characters 0
and 1 and prints `sndr_db`, `amplitude` (the tone's peak as a fraction of full scale, bits read as
-1 and +1), `phase_deg` (against a sine starting at the first bit), `tone_hz` and `ones`. It uses
a 7-term Blackman-Harris window, whose side lobes sit far below the shaped noise above the band,
counts the tone's main lobe as signal and every other in-band bin but DC's lobe as noise and
distortion, and fits amplitude and phase at the refined tone frequency. It refuses a missing
file, a record shorter than `--length`, any other character, and a record with no tone in band.
`make test-measure` runs its tests (`tests/test_spectrum.py`, inputs in `tests/cases/` written by
`tests/make_cases.py`), which `make test` runs first.

## Planted faults

Each fault is a patch that signoff applies to a copy of the project; its first lines say that it
is a deliberate test bug.

| patch | slip | caught by (CI) |
|---|---|---|
| `tests/faults/quant_latch_length.patch` | second latch's PMOS pair 3.5 um long instead of 0.35 um | `tdecide`, 5.80 ns at ss_cold |
| `tests/faults/int1_cap_assignment.patch` | a typo in the layout's capacitor table gives Cs1P two units and Cs1N six | LVS of int1 (Cs1 areas differ) |
| `tests/faults/int2_cs2b_size.patch` | int2's Cs2b drawn at half its area | `sndr` on the model, 72.71 dB to 74.33 dB |
| `tests/faults/cal_rounding_count.patch` | the rounding step compares with the sixth step's count instead of the kept code's | `cal_bench`, 10 failures |

## Use

The project needs ngspice, the SKY130 kit under `$PDK_ROOT`, a Python with the klayout module
(`$PYTHON_EXE`, or `pip install klayout`) and `signoff`, the sign-off tool that judges every
figure against the specification's limits. Only a run that ends in SIGNOFF PASS is signed off.
A run that ends in SIGNOFF OPEN has every failing item on the pending list, `signoff/pending`,
with its reason.

```
make            # the whole modulator at tt: ones density and supply current
make layout     # draws int1 into build/gds/int1.gds
make test       # signoff run on every configuration in signoff/, side by side
make crossings  # block benches at the crossings of the ranges, written to doc/crossings.md
make switches   # switch on-resistance at each corner, written to doc/switches.md
make model      # the model bench at tt: block runs, then the model's sine and DC runs
make model-sweep  # the model over DC input at three corners, written to doc/model_sweep.md
make cal-sim    # the calibration logic's self-checking bench around the model
make flow       # the calibration logic through the OpenROAD flow into build/flow
make test-measure # the spectrum measurement's tests
make datasheet  # the datasheet's plots from the last sign-off run (installs matplotlib)
```

`make CORNER=ss_cold` runs the modulator at another corner. Benches run by name while
designing, for example `signoff sim signoff/dsm.toml clkgen_check --corner ss_cold` (phase
non-overlap and early-phase lead), `signoff sim signoff/dsm.toml trim_array --corner tt` (all 64
trim codes in about 70 s) or `signoff sim signoff/dsm.toml quant_compare --corner tt --at vin=30u`
(both comparators at another input). `int1_offset` is one deck for one mismatch sample, so a
trim search can call it. The whole-modulator benches run at `reltol=1e-4`, without which a
quarter of the quantizer's decisions went against int2's output. CI runs `.ci/run`, which
installs what it needs, draws the layout, runs `make test` and prints the pending list.

## Documents

- `doc/design_review.rst` holds the review findings, their fixes and the runs that cover them.
- `doc/failures.md` keeps the design failures met so far, with cause and fix.
- `doc/switches.md` holds the switch on-resistances, written by `make switches`.
- `doc/crossings.md` holds the crossings run, written by `make crossings`.
- `doc/int1_layout.png` is a picture of the drawn int1, written by `make layout-png`.
- `doc/datasheet.md` is the IP's datasheet, with plots written by `make datasheet`.
- `doc/model_sweep.md` and `doc/model_sweep.csv` hold the model's DC sweep, written by
  `make model-sweep`.
