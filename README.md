# Second-order delta-sigma modulator, SKY130, 1.8 V

This IP is a second-order, single-bit, fully differential switched-capacitor delta-sigma
modulator for the bridge and thermopile channels of sensor chips. It runs from one 1.8 V supply
(1.62 V to 1.98 V, -20 C to 85 C) at 2.56 MHz with an oversampling ratio of 128, so the signal
band is 10 kHz, and it aims at 78 dB SNDR. The quantizer is a dual strong-arm comparator, and a
6-bit capacitor trim array cancels the offset of the first integrator at start-up. The first
integrator can be chopped (CHOP), and the whole modulator can be powered down (PD).

The loop has two delaying integrators (the Boser-Wooley form) with a1 = b1 = 0.25, a2 = 0.25 and
b2 = 0.125, which gives the noise transfer (1 - z^-1)^2. Full scale is the 0.6 V differential
reference, so a +300 mV input gives a ones density of 0.75.

```
 VINP,VINN --> int1 ------> int2 ------> quant --+--> DOUT
               ^  ^           ^            ^     |
   trimdac ----+  |           |            |     | D, DB
     ^            +--------- clkgen -------+-----+
 TRIM[5:0]               ^   ^    ^   ^
                       CLK SHORT CHOP PD
 bias: IBIAS, PD --> bias voltages of ota1 and ota2
```

Every analog block is a SPICE subcircuit on SKY130 devices, one block a file in `circuits/`.
The integrators sample on phase 1 (CLK high) and integrate on phase 2 (CLK low).

## Results

The table below is written by `scripts/results_table.py` from the `spec/values.csv` of the
sign-off runs that it names, one line a row and corner. "Schematic" means the block netlists with
estimated wire loads and kit junction areas. "Extracted int1" means int1 drawn by
`layout/int1.py`, extracted by Magic (capacitance only) with the parallel fingers of each device
joined, and every other block as a schematic. "Model" means the real-number model with its
parameters from block runs at that corner (see Model). Rows marked "specification" carry the
specification's limits, and rows marked "own" are the project's. A row judged at fewer corners
shows the other corners only where its bench printed them, and a row with several values at a
corner (both step signs, both phases, both chopper states) lists them all. Rows that stand in
`signoff/pending` are missed and listed there with their reasons.

<!-- results table: written by scripts/results_table.py -->
| row | of | limit | tt | ss_cold | ff_hot | view | bench |
|---|---|---|---|---|---|---|---|
| sndr | specification | at least 78 dB | 82.34 dB | 82.41 dB | 81.6 dB | model | model |
| sndr_stretch | specification | stretch, at least 84 dB | 82.34 dB | 82.41 dB | 81.6 dB | model | model |
| pm_ota1 | specification | at least 55 deg | 67.36, 78.06 deg | 68.83, 81.32 deg | 66.14, 75.26, 66.14 deg | schematic | int1_loop |
| pm_ota2 | specification | at least 55 deg | 68.03, 82.03 deg | 69.97, 85.58 deg | 66.5, 79.28 deg | schematic | int2_loop |
| pm_cm1 | specification | at least 50 deg | 97.84, 97.05 deg | 96.46, 96.28 deg | 100.4, 99.63 deg | schematic | int1_loop |
| pm_cm2 | specification | at least 50 deg | 96.6, 96.76 deg | 94.3, 94.88 deg | 101.6, 102.2 deg | schematic | int2_loop |
| tdecide | specification | at most 4 ns, at ss_cold |  | 0.9542, 0.9547 ns |  | schematic | quant_delay |
| qoffset_stretch | specification | stretch, at most 8 mV, 30 samples | 3.715 mV |  |  | schematic | quant_offset |
| ones_tt | specification | 0.725 to 0.775, at tt | 0.7448 |  |  | extracted int1 | dsm_dc |
| ones | specification | 0.725 to 0.775 | 0.7448 | 0.7552 | 0.75 | extracted int1 | dsm_dc |
| idd | specification | at most 560 uA, at tt | 275.5 uA |  |  | extracted int1 | dsm_dc |
| offset_trimmed | specification | -1 to 1 mV, 20 samples | -0.2346 to 0.1805 mV | -0.2011 to 0.2287 mV | -0.2664 to 0.2738 mV | model and logic | trim |
| offset_untrimmed | specification | stretch, -16 to 16 mV, 20 samples | -0.5316 to 0.671 mV | -0.5344 to 0.6771 mV | -0.5413 to 0.6781 mV | model and logic | trim |
| ones_model | specification | stretch, 0.725 to 0.775, at tt | 0.7448 |  |  | model | model |
| cal_bench | specification | at most 0, at tt | 0 |  |  | logic | cal_sim |
| cal_reset | specification | at most 0, at tt | 0 |  |  | logic | cal_sim |
| cal_route | specification | at most 0, at tt | 0 |  |  | routed logic | cal_flow |
| cal_setup_slow | specification | at least 0 ns, at tt | 18.74 ns |  |  | routed logic | cal_flow |
| cal_hold_slow | specification | at least 0 ns, at tt | 0.729 ns |  |  | routed logic | cal_flow |
| cal_setup_fast | specification | at least 0 ns, at tt | 19.5 ns |  |  | routed logic | cal_flow |
| cal_hold_fast | specification | at least 0 ns, at tt | 0.156 ns |  |  | routed logic | cal_flow |
| decisions | own | at most 0 | 0 | 0 | 0 | extracted int1 | dsm_dc |
| idd_pd | own | at most 1 uA, at tt | 0.1167 uA |  |  | extracted int1 | dsm_pd_chop |
| ones_chop | own | 0.725 to 0.775 | 0.7448 | 0.75 | 0.75 | extracted int1 | dsm_pd_chop |
| decisions_chop | own | at most 0 | 0 | 0 | 0 | extracted int1 | dsm_pd_chop |
| int1_offset_range | own | -13.4 to 13.4 mV, 20 samples | -0.5316 to 0.671 mV | -0.5344 to 0.6771 mV | -0.5413 to 0.6781 mV | schematic | int1_offset |
| ota1_thermal | own | at most 8 uV | 5.925 uV | 5.363 uV | 6.642 uV | schematic | ota1_noise |
| ota1_flicker | own | at most 8 uV | 6.36 uV | 6.206 uV | 6.66 uV | schematic | ota1_noise |
| bootsw_over | own | at most 0.5 ns | 0 ns | 0 ns | 0 to 0.45 ns (7 values) | schematic | bootsw_stress |
| quant_vs_plain_1mv | own | at least 0 ns, at ss_cold |  | 0.05769 ns |  | schematic | quant_compare |
| quant_vs_plain_10uv | own | at least 0 ns, at ss_cold |  | 0.2298 ns |  | schematic | quant_compare |
| trim_step_min | own | at least 0.5 LSB | 0.9997 LSB | 0.9996 LSB | 0.9992 LSB | schematic | trim_array |
| trim_step_max | own | at most 1.5 LSB | 1.001 LSB | 1 LSB | 1 LSB | schematic | trim_array |
| trim_zero | own | -0.25 to 0.25 mV | 0.000274 mV | 0.0002264 mV | -0.0001122 mV | schematic | trim_array |
| sndr_goal | own | at least 0 dB | 1.34 dB | 1.41 dB | 0.6 dB | model | model |
| sndr_chop_goal | own | at least 0 dB | 1.47 dB | 1.55 dB | 0.34 dB | model | model |
| toggle_hold | own | at least 0.3 ns | 0.6963, 0.865 ns | 0.9768, 1.273 ns | 0.5652, 0.668 ns | schematic | clkgen_check |
| settle | specification | at most 0.1 %, at ss_cold |  | 0.01831, 0.01608, 0.004897, 0.01241 % |  | extracted int1 | int1_settle |
| settle_goal | own | at most 0.05 % | 0.003281, 0.01304, 0.002362, 0.01408 % | 0.01831, 0.01608, 0.004897, 0.01241 % | 0.007044, 0.004152, 0.001527, 0.004025 % | extracted int1 | int1_settle |
| area | own | at most 80000 um2 | 7.891e+04 um2 |  |  | layout of int1 | int1 |

Figures from CI on commit 2c75d3c (.ci/run in a fresh clone, empty HOME, 2,907 s on 8 cores).
<!-- end of results table -->

In that CI run both configurations ended in SIGNOFF PASS, with the two items of
`signoff/pending` printed (the chopped offset's rows, which run outside CI, and the dual
strong-arm's trail at four crossings). It took 2,907 s on 8 cores against an aim of 30 minutes.
The longest single runs were `int1_settle` (31 to 32 minutes at each corner), `dsm_dc` (28 to
29 minutes) and `dsm_pd_chop` (25 to 26 minutes), nine runs side by side with the other benches
and two simulations of other work on the 8 cores. Each of those runs takes 14 to 18 minutes on
a less loaded machine (Run time). The run-time aim stands in `signoff/pending` (run_time).

## Modes

### Chopped first integrator

ota1 carries three choppers, driven by the chopper phases C1 and C2 from clkgen. With CHOP low, C1
stays high and C2 low, so the choppers are closed switches in the signal path. With CHOP high, a
toggle flip-flop clocked at the start of phase 1 swaps them once a clock period, while ota1 is
not integrating, so the signal passes the input and folding choppers twice and leaves unchanged,
and the offset and flicker noise of the input pair, the folding sources and the sinks leave at
fs/2. Ci1 stays outside every chopper, so int1's charge balance does not change.

| chopper | between | devices (each side, each path) | on-resistance at ss_cold |
|---|---|---|---|
| input | int1's summing nodes and the pair's gates | 2 x 30 um low-threshold PMOS, L 0.35 um | about 130 ohm |
| folding | the folding nodes and the PMOS cascodes' sources | 2 x 20 um low-threshold PMOS, L 0.35 um | about 160 ohm |
| sink | the NMOS cascodes' sources and the sinks | 2 x 4 um NMOS, L 0.15 um | about 190 ohm |

The choppers cost 8% of ota1's crossover at ss_cold, so the tail now carries 112 uA and each
folding source 92 uA, and ota1 draws about 184 uA. C1 and C2 are non-overlapping by 0.31 ns at
tt, 0.47 ns at ss_cold and 0.23 ns at ff_hot, and toggle 0.85 ns after P2 falls at tt
(`clkgen_check`, schematic, CI). The toggle flip-flop's master takes the slave's new state
0.57 ns or more after its own gate has closed (`toggle_hold_ns`, 0.57 ns at ff_hot). Raise CHOP
after the supply is up, or hold PD through the ramp, because PD resets the toggle flip-flop and
sets its first state.

int2 samples int1's output at the end of phase 1, just after a toggle. `int1_settle` prints that
sample's distance from a reference copy whose phase 1 is held one period longer
(`sampled_err_pct`): 0.0072% and 0.0215% with CHOP high at ss_cold on the extracted int1 (CI).
Its settling error at the end of phase 2 is at most 0.0183% at the three corners in both CHOP
states (rows `settle` and `settle_goal`, CI) and at most 0.032% at every crossing.

`int1_chop_offset` reads int1's offset in chop mode from its output over 46 cycles at reltol
1e-6, after 40 cycles for the common-mode loops to settle. D follows a pattern that meets each
pair of chopper state and D at two output levels, and each such class's change over a cycle is
fitted against the output level, so the leak of about 1e-3 of the output at each toggle and a
gain that differs between the chopper states both drop out. A run with a known input fits
twice, first with no input and then with the known one.

| known input | read against the same run's zero | error | run time |
|---|---|---|---|
| +25 uV | 25.05 uV | +0.05 uV | 42.7 min |
| -25 uV | -24.99 uV | +0.01 uV | 41.3 min |
| -50 uV | -49.90 uV | +0.10 uV | 41.6 min |
| +50 uV | 49.99 uV | -0.01 uV | 43.3 min |

These are `signoff sim` runs on the matched schematic at tt, the +50 uV one before the toggle
flip-flop's hold fix. The matched circuit itself reads -13.0 uV with no input, and +0.42 uV with
int1's input-short switch (XSHORT, a bootstrapped switch across the two bottom plates) taken
out (+13.9 uV with its two sides swapped), so that switch sets the matched residual. The first
two mismatch samples, with ota1, bias and the switches drawn, read 321 uV and 246 uV, far over
the project's 50 uV (schematic, tt). In the first, the two toggle directions leave a net 1.6 fC a
chopper period in Ci1, most likely the charge mismatch of the input chopper's switches. A run takes 22 to 43 minutes, so the rows
(`chop_offset`, every mismatch sample within 50 uV, 20 samples a corner; `chop_resolution`,
each known input within 5 uV) stand in `benches/chop_offset.toml` for `make chop-offset`,
outside CI. That target and the drift table (`make drift`) have not been run, and the item
stands in `signoff/pending`.

### Power-down

With PD high, bias opens the IBIAS pin by a series switch (low-threshold NMOS and PMOS), clamps
the input diode's gate and clamps VBN and VBNC to VSS and VBP and VBPC to VDD, so every OTA
branch and both resistor legs are off. clkgen holds both phase chains low, so every switch is
open and the quantizer stays in reset, DOUT is held low by the output NAND, and the trim
divider's top switch opens. The calibration logic keeps its code through a power-down and starts
its search again if PD rises before done. The benches feed IBIAS from a PMOS mirror on the
measured supply (`benches/ibias_mirror.inc`), as the chip's bias generator would, so `idd` and
`idd_pd` both count the bias current.

`dsm_pd_chop` runs the whole modulator from the supply ramp with PD high, prints `idd_pd_ua`,
then drops PD with CHOP high and a +300 mV input and counts the ones over cycles 65 to 256 after
PD falls, with `against_int2` and the supply current in chop mode. In CI (commit 2c75d3c, joined
extraction of int1) it read 0.117 uA, 0.059 uA and 8.17 uA with PD high at tt, ss_cold and
ff_hot, then ones densities of 0.745, 0.750 and 0.750 with no decision against int2, and
278.4 uA at tt in chop mode, 2.8 uA over `dsm_dc` with CHOP low. At ff_hot the power-down
current is leakage, most of it in clkgen's wide drivers and the quantizer (a per-block split on
the schematic gave 5.4 uA and 2.3 uA).

## Layout

int1 (ota1 with its choppers, its switches and bootstrapped switches, Cs1 and Ci1) is drawn by
`layout/int1.py`, which reads the int1, ota1 and bootsw schematics and places every device by a
placement table. `make layout` writes `build/gds/int1.gds`, `make extracted` extracts it and
joins the fingers, and `make layout-png` renews `doc/int1_layout.png`.

- The device rows are centred on one axis, with each P-side device mirrored by its N partner,
  and the capacitor array sits below them. The input pair is common-centroid, and the sources,
  sinks and cascodes are interdigitated. The tail rows have no end dummies, to fit its 56
  fingers in the width.
- The input chopper sits in the row below the input pair, the folding chopper is split around
  the PMOS cascodes next to the folding sources, and the sink chopper around the NMOS cascodes
  next to the sinks, each pattern mirror-symmetric.
- Cs1 and Ci1 of both halves share one common-centroid array of 0.5 pF unit MIM caps in a ring
  of dummy units tied to VSS. The MIM array does not sit over devices, because the kit's capm.10
  forbids a MIM edge over diffusion, poly, li or met1.
- Each bootstrapped switch has short local spines beside its own rows, so its boosted nodes
  carry 22 fF to 42 fF.
- The CMFB spine runs between VSS and VDD, away from the bottom plates.

| figure | value | run |
|---|---|---|
| area | 78,913 um2 (232.4 um x 339.6 um) | `signoff run signoff/int1.toml`, row `area` |
| wiring on SUMP and SUMN, not counting their coupling to their own outputs | 135.7 fF and 138.1 fF | C lines of `build/extracted/int1.spice`, summed |
| coupling of each summing node to its own output (adds to Ci1) | 434 fF and 440 fF | as above |
| wiring on OUTP and OUTN | 382 fF and 395 fF (100 fF across the outputs) | as above |
| DRC (KLayout deck and Magic's full rules), LVS (Magic and netgen) | 0 errors, match | `signoff run signoff/int1.toml` |
| planted layout fault (`tests/faults/int1_cap_assignment.patch`) | caught by LVS | `signoff run signoff/int1.toml` |

The old drawing was 528.6 um x 549.4 um with about 340 fF on each summing node.

### Joined fingers

Magic writes every finger of a device as its own instance, 590 in int1, while the schematic
writes each device once with m=N. `scripts/merge_fingers.py` joins the fingers that share all
their nets and their size into one instance with m=N and mult=N (105 instances), which is the
same circuit in a capacitance-only extraction and draws mismatch for the whole area. signoff
matches the joined netlist against the schematic before any bench simulates it, and every
capacitor of Magic's extraction stays. `signoff extract signoff/int1.toml int1 -D int1_extracted=`
gives Magic's netlist as written.

The two netlists gave the same `dsm_dc` figures on the previous circuit (see Run time). An
earlier disagreement on `int1_settle` (1.511% against 0.129% at ff_hot) came from a race in that
bench's stimulus, not from the joining (`doc/failures.md`); with the bench mended both read below
0.02%.

## Run time

CI runs every configuration side by side, so its longest single run sets its time. `dsm_dc` at
tt on the old int1 layout, one run each on a machine loaded with six to eight other runs:

| int1 netlist, transient step limit | run time | ones | against_int2 | idd |
|---|---|---|---|---|
| Magic's extraction as written (466 instances), 1 ns | 48.9 min | 0.750 | 0 | 262.29 uA |
| fingers joined (85 instances), 1 ns | 19.6 min | 0.750 | 0 | 262.29 uA |
| fingers joined, 10 ns | 14.4 min | 0.750 | 0 | 262.26 uA |

The extraction's instance count, not the step limit, was most of the cost. The whole-circuit
benches (`dsm_dc`, `dsm_pd_chop`, `dsm_overload`) now run the joined extraction with a 10 ns step
limit at reltol 1e-4, with `against_int2` at zero as the proof that every decision still follows
int2.

The circuit with the choppers and the power-down first took 29.8 minutes for `dsm_dc` and
43.1 minutes for `dsm_pd_chop` at tt with the same settings. We measured where the time goes with
`rusage` over the first 8 us of `dsm_dc` at tt. The new circuit takes 10,961 time points there
against 10,995 on the previous one, so the choppers and the power-down add no time points, but
each point costs about 1.4 times as much (82 s against 57 s, one loaded machine), because int1
holds 105 instances against 85 and clkgen and the trim array hold 176 and 97 transistors. About
450 of the 490 points of each clock period fall within 25 ns of the four phase edges, and 28% of
all points are rejected and taken again. Of the 82 s, 48 s load the devices and 28 s factor and
solve the matrix.

| `dsm_dc` at tt, fingers joined, 10 ns step limit | first 8 us (user time) | whole run | ones | against_int2 | idd |
|---|---|---|---|---|---|
| default sparse solver | 73.6 s | 18.7 min | 0.744792 | 0 | 275.544 uA |
| KLU (`.options klu`) | 50.0 s | 13.4 min | 0.744792 | 0 | 275.545 uA |
| KLU and device bypass (`bypass=1`) | 41.8 s | 10.8 min | 0.750000 | 0 | 275.63 uA |

The three short runs ran side by side, and the whole runs on a machine shared with five to eight
other runs. KLU gives the same figures to the last printed digit, so every whole-circuit bench
and the settling and step benches set it. The device bypass moved one decision of 192, so it is
not used. With KLU, `dsm_dc` at ss_cold took 14.7 minutes and `dsm_pd_chop` at tt 18.1 minutes
(`signoff sim`, machine shared), against 41 and 45 minutes in the CI run of commit b2faade. In
the CI run of the results above, with nine long runs and two other simulations on the 8 cores,
the same benches took 25 to 29 minutes, and `int1_settle`, which now runs at reltol 1e-4 so that
the chopper toggles are resolved, 31 to 32 minutes.

## Crossings

`make crossings` runs each block's shortest bench once, outside CI, at the corners where the
specification's ranges cross (slow and cold, fast and hot at 1.62 V, slow and hot, passives
against transistors, and sf and fs for the latches and the clock logic), and the whole modulator
at 0.8 of full scale and from an overload. It writes `doc/crossings.md` with each figure that
the benches print, its corner and the command. The run recorded there was made on this circuit
and layout, with the choppers, the power-down and the compact int1.

- int1's extracted settling error stays within 0.032% at every crossing, in both chopper states,
  against the specification's 0.1% and the project's 0.05%.
- The whole modulator at 0.8 of full scale reads a ones density of 0.901 at ss_cold and ff_hot
  with no decision against int2, and the overload run returns to 0.750.
- The chopper toggle's hold margin is at least 0.57 ns, and bootsw's devices stay above 1.98 V
  for at most 0.45 ns an edge.
- The dual strong-arm trails the plain strong-arm by 0.008 ns to 0.099 ns at ff_hot_low, ss_hot,
  ff_rc_high and fs_cold, where the rows `quant_vs_plain_1mv` and `quant_vs_plain_10uv`, judged
  at ss_cold, would miss. This stands in `signoff/pending` (crossings_quant).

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
| CHOP | input, static | high chops ota1 at fs/2 |
| PD | input, static | high powers the modulator down: bias, OTAs, quantizer and clocks off, DOUT low |
| TRIM5 to TRIM0 | input | trim code, 32 is zero, (code - 32) x 0.5 mV at the input |
| DOUT | output | bit stream, valid on the falling edge of CLK |

## Blocks

| block | file | function |
|---|---|---|
| bias | `circuits/bias.spice` | bias voltages for both OTAs from IBIAS, the IBIAS switch and the clamps of power-down |
| ota1, ota2 | `circuits/ota1.spice`, `circuits/ota2.spice` | folded-cascode OTAs with switched-capacitor common-mode feedback, ota1 with its three choppers, typed out by `scripts/ota.py` |
| bootsw | `circuits/bootsw.spice` | bootstrapped NMOS switch |
| quant | `circuits/quant.spice` | dual strong-arm comparator with a NOR output latch |
| clkgen | `circuits/clkgen.spice` | non-overlapping phases, early phases, comparator clock, gated switch controls, chopper phases and power-down |
| trimdac | `circuits/trimdac.spice` | 6-bit trim array on Cs1's top plates with the divider's power-down switch, typed out by `scripts/trimdac.py` |
| int1, int2 | `circuits/int1.spice`, `circuits/int2.spice` | integrators around ota1 and ota2 |
| int1 layout | `layout/int1.py` | draws int1 from its schematic into `build/gds/int1.gds` |
| joined extraction | `scripts/merge_fingers.py` | joins the parallel fingers of int1's extraction (`make extracted`) |
| dsm | `circuits/dsm.spice` | the modulator |
| cal | `rtl/cal.sv` | start-up trim search, synthesisable SystemVerilog |
| model | `model/dsm_model.sv` | real-number model of the loop |
| measure | `measure/spectrum.py` | SNDR, tone and ones density of a bit stream |

ota1 and bootsw hold devices only, because int1 draws them. int2 and the benches that hold them
as schematics add their estimated wire loads from outside, by hierarchical node names
(`xsap.cp`, `xota.foldp`); ota1's are one subcircuit in `benches/ota1_wires.inc`, typed out by
`scripts/ota.py`.

## Model

`model/dsm_model.sv` is a real-number SystemVerilog model of the loop, one update a clock period.
Both integrators are delaying, with the pole and gain that charge balance gives at finite OTA
gain. int1 slews and then settles linearly within its window. At the input the model adds the
sampled noise of int1's switch and capacitor network (an estimate from `.noise`), ota1's
thermal noise as white samples, its flicker
noise as a sum of eleven seeded first-order sections from 1 Hz to 100 kHz, the input offset and
the trim of the current code. In chop mode ota1's offset and flicker change sign each period,
since they sit between the choppers, and a residual offset of the choppers' injection can be
added. The quantizer decides on int2's held output plus its offset, and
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
- the sampled noise of int1's network from `benches/int1_sampled_noise.sp`, an estimate from
  `.noise` of `int1_network` in each phase with the phases held;
- the trim step from the array's bit weights (`benches/trim_weights.sp`).

It then runs a -6 dBFS 1 kHz sine over 131,072 cycles after 1,024 to settle, once with CHOP low
and once with CHOP high, measures SNDR with `measure/spectrum.py` (`sndr_db`, `sndr_chop_db`),
and runs the `dsm_dc` case (+300 mV, ones over cycles 33 to 224). The
quantizer offset is held at 18 mV, three times its design sigma. `make model-sweep` runs the
model over DC inputs from -1.0 to +1.0 of full scale at the three corners and writes
`doc/model_sweep.md`.

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| a1, a2, b2 | 0.2523, 0.2500, 0.1250 | 0.2521, 0.2528, 0.1264 | 0.2526, 0.2473, 0.1236 |
| Cs1 | 2.129 pF | 2.385 pF | 1.887 pF |
| ota1, ota2 DC gain | 68.9 dB, 64.6 dB | 69.9 dB, 66.5 dB | 65.4 dB, 60.1 dB |
| int1 slew rate (differential), time constant | 53.6 V/us, 7.07 ns | 23.4 V/us, 9.38 ns | 69.2 V/us, 9.22 ns |
| int1 settling window (model), phase 2 | 154.6 ns, 186.2 ns | 151.2 ns, 182.8 ns | 166.0 ns, 187.8 ns |
| sampled noise of int1's network, in band (estimate from .noise) | 8.10 uV | 6.98 uV | 9.47 uV |
| ota1 thermal (estimate from .noise), flicker in band | 5.93 uV, 6.36 uV | 5.36 uV, 6.21 uV | 6.64 uV, 6.66 uV |
| trim step | 0.503 mV | 0.542 mV | 0.465 mV |
| int1, int2 peak at -6 dBFS (differential) | 0.411 V, 0.175 V | 0.412 V, 0.178 V | 0.414 V, 0.174 V |
| SNDR, CHOP low | 82.34 dB | 82.41 dB | 81.60 dB |
| SNDR, CHOP high | 82.47 dB | 82.55 dB | 81.34 dB |

All from the model bench in CI on commit 2c75d3c, with the fingers of the extracted int1
joined. a1 includes the extraction's wiring across the
plates of Cs1 and of Ci1. The largest step in normal operation,
0.225 V, stays near int1's linear range (slew rate times time constant, 0.22 V to 0.64 V), so
its settling leaves mostly a gain error. ngspice has no periodic noise analysis, so the sampled
noise is an estimate. The noise deck runs `.noise` on `int1_network` in each phase with the
phases held (phase 1 reads the charge the top plates keep, phase 2 the charge passed to Ci1 with
the summing nodes held, since ota1's own noise is in its thermal line), integrates each density
to the charge variance at the end of the phase and refers it to the input through Cs1. Each
phase gives close to 2kT/Cs1 a sample, about 4kT/Cs1 in all, where the model first took the
bound of 8kT/Cs1, which counted both phases twice. That change alone raised the model's SNDR by
0.4 dB to 1.6 dB (design review, DR26). Chopping moved the SNDR by +0.13 dB at tt, +0.14 dB at
ss_cold and -0.26 dB at ff_hot in this run. ota1's flicker (6.4 uV in band at tt) is one of
several noise lines of similar size (sampled 8.1 uV, thermal 5.9 uV), so taking it out of the
band gains little. The sweep of the previous circuit kept the ones density within 0.0003 of the
ideal from -0.95 to +0.95 of full scale at every corner, and int2 reached the model's 0.7 V
limit only at 0.95 of full scale and beyond (`doc/model_sweep.md`, not run again on this
circuit).

## Calibration

`rtl/cal.sv` trims int1's offset at start-up. After reset it holds SHORT high, so the modulator
sees only its own offset plus the trim, and it searches the trim code from the MSB. Each step
sets the next bit, waits 64 cycles for the loop to settle, counts DOUT's ones over 8,192 cycles
and keeps the bit while the count is below 4,096. A seventh count at the found code plus one
rounds the result, and the code whose count lies nearer 4,096 is kept. When no bit was kept,
code 1 was already counted in the sixth step, so the seventh count is made at code 0. cal then
drops SHORT, holds TRIM and raises done. Every register moves on the falling edge of CLK, while
DOUT holds its decision. PD reaches the logic through a two-flop synchronizer. If PD rises
before done, the search starts again once PD falls; after done, the code is kept through any
power-down.

| port | direction | function |
|---|---|---|
| clk | input | the modulator's CLK |
| rst_n | input | asynchronous reset, active low |
| dout | input | DOUT, sampled on the falling edge of clk |
| pd | input | the modulator's PD |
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
the middle of a count, a power-down in the middle of a count and in the rounding step (the search
starts again), a power-down after done (the code is kept), and a reset from time zero that
counts any unknown output. Each search is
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

| patch | slip | caught by |
|---|---|---|
| `tests/faults/quant_latch_length.patch` | second latch's PMOS pair 3.5 um long instead of 0.35 um | `tdecide`, 5.80 ns at ss_cold |
| `tests/faults/int1_cap_assignment.patch` | a typo in the layout's capacitor table gives Cs1P two units and Cs1N six | LVS of int1 (Cs1 areas differ) |
| `tests/faults/int2_cs2b_size.patch` | int2's Cs2b drawn at half its area | `sndr` on the model, 72.71 dB to 74.33 dB |
| `tests/faults/cal_rounding_count.patch` | the rounding step compares with the sixth step's count instead of the kept code's | `cal_bench`, 10 failures |
| `tests/faults/ota1_chopper_crossover.patch` | the folding chopper's cross-over pair copied from the straight pair, so ota1 inverts with C2 high | `pm_ota1`: `int1_loop` stops on the loop's sign |

## Use

The project needs ngspice, the SKY130 kit under `$PDK_ROOT`, a Python with the klayout module
(`$PYTHON_EXE`, or `pip install klayout`) and `signoff`, the sign-off tool that judges every
figure against the specification's limits. Only a run that ends in SIGNOFF PASS is signed off.
A run that ends in SIGNOFF OPEN has every failing item on the pending list, `signoff/pending`,
with its reason.

```
make            # the whole modulator at tt: ones density and supply current
make layout     # draws int1 into build/gds/int1.gds
make extracted  # extracts int1 and joins its fingers into build/extracted/int1_merged.spice
make test       # signoff run on every configuration in signoff/, side by side
make crossings  # block benches at the crossings of the ranges, written to doc/crossings.md
make chop-offset  # the chopped offset, 20 mismatch samples a corner and the known inputs (hours)
make drift      # offset drift at -20, 27 and 85 C with CHOP low and high, a few samples
make switches   # switch on-resistance at each corner, written to doc/switches.md
make model      # the model bench at tt: block runs, then the model's sine and DC runs
make model-sweep  # the model over DC input at three corners, written to doc/model_sweep.md
make cal-sim    # the calibration logic's self-checking bench around the model
make flow       # the calibration logic through the OpenROAD flow into build/flow
make test-measure # the spectrum measurement's tests
make datasheet  # the datasheet's plots from the last sign-off run (installs matplotlib)
make results RESULTS_RUN="..."  # the results table of README and datasheet from the last sign-off runs
```

`make CORNER=ss_cold` runs the modulator at another corner. Benches run by name while
designing, for example `signoff sim signoff/dsm.toml clkgen_check --corner ss_cold` (phase
non-overlap and early-phase lead), `signoff sim signoff/dsm.toml trim_array --corner tt` (all 64
trim codes in about 70 s) or `signoff sim signoff/dsm.toml quant_compare --corner tt --at vin=30u`
(both comparators at another input). `int1_offset` is one deck for one mismatch sample, so a
trim search can call it. `signoff sim signoff/dsm.toml int1_chop_offset --corner tt --schematic
--at known=25e-6` reads a known input difference in chop mode (about 40 minutes), and `dsm_pd_chop` runs the
power-down and chop modes on the whole circuit. The whole-modulator benches run at
`reltol=1e-4`, without which a quarter of the quantizer's decisions went against int2's output. CI runs `.ci/run`, which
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
