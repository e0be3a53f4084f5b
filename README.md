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

In that CI run all three configurations (`signoff/dsm.toml`, `signoff/int1.toml` and
`signoff/modes.toml`) ended in SIGNOFF PASS, with the items of `signoff/pending` printed. It took
4,341 s on 8 cores and 430 core-minutes against an aim of 30 minutes and 180 core-minutes, and
its longest run took 48 minutes (Run time). The run-time aim stands in `signoff/pending`
(run_time).

## Modes

### Chopped first integrator

ota1 carries three choppers, driven by the chopper phases C1 and C2 from clkgen. With CHOP low, C1
stays high and C2 low, so the choppers are closed switches in the signal path. With CHOP high,
C1 and C2 swap every 32 clock cycles, at the start of phase 1 while ota1 is not integrating, so
the chopper period is 64 cycles (fs/64 = 40 kHz). The signal passes the input and folding
choppers twice and leaves unchanged, and the offset and flicker noise of the input pair, the
folding sources and the sinks leave at 40 kHz and its odd harmonics. Ci1 stays outside every
chopper, so int1's charge balance does not change.

| chopper | between | devices (each side, each path) | on-resistance at ss_cold |
|---|---|---|---|
| input | int1's summing nodes and the pair's gates | 2 x 30 um low-threshold PMOS, L 0.35 um | about 130 ohm |
| folding | the folding nodes and the PMOS cascodes' sources | 2 x 20 um low-threshold PMOS, L 0.35 um | about 160 ohm |
| sink | the NMOS cascodes' sources and the sinks | 2 x 4 um NMOS, L 0.15 um | about 190 ohm |

The choppers cost 8% of ota1's crossover at ss_cold, so the tail carries 112 uA and each folding
source 92 uA, and ota1 draws about 184 uA.

#### Chopper period

Every pair of toggles leaves a net charge in Ci1, mostly the mismatch of the input chopper's
switch charge, and that charge is the same for every pair. Toggled once a cycle, the first cut
read 321 uV and 246 uV of chopped offset on its first two mismatch samples (schematic, tt), far
over the project's 50 uV. A longer period divides the same charge over more cycles: the residual
is the net charge over 64 Cs1. The period is bounded by ota1's flicker corner (about 1.7 kHz at
the input, so the chopped flicker at 40 kHz sits near 4% of the thermal floor) and by the sinc3
decimator, whose nulls fall on every odd multiple of fs/64 at each of its rates.

clkgen counts the gated phase 1 chain input with five ripple toggle stages, and the last stage's
falling output clocks the toggle flip-flop that makes C1 and C2. CHOP low or PD high holds every
stage and the toggle in reset with C1 high, so the first toggle comes at the 32nd phase 1 after
CHOP rises or PD falls, and every bench knows its toggle cycles. The stages after the first are
clocked by a falling output, which leaves their slaves transparent in reset, so the reset acts on
every master as well as on every slave. Each stage's master takes the slave's new state through
a hold delay of two long inverters, as the toggle's did before. The counter adds 138 transistors
to clkgen (318 in all), and costs 32% more time an iteration in a whole-circuit run with no
change in time points (first 8 us of `dsm_pd_chop` at tt, old and new clkgen side by side).

| `clkgen_check`, schematic | tt | ss_cold | ff_hot |
|---|---|---|---|
| first toggle after CHOP rises, cycles | 32 | 32 | 32 |
| cycles between toggles, both directions | 32 | 32 | 32 |
| toggles with CHOP low, with PD high | 0, 0 | 0, 0 | 0, 0 |
| toggle after P2 falls | 2.14 to 2.27 ns | 3.35 to 3.49 ns | 1.70 to 1.75 ns |
| smallest hold margin of a stage or the toggle | 0.568 ns | 0.859 ns | 0.52 ns |

These are `signoff sim` runs of this circuit; the rows `chop_half_period`, `chop_first_toggle`,
`chop_static_low`, `chop_static_pd` and `toggle_hold` judge them in CI. The toggle lands 2.7 ns
to 3.8 ns before P1E rises, about 190 ns before int2 samples int1. C1 and C2 are non-overlapping
by 0.23 ns at ff_hot and 0.48 ns at ss_cold. Raise CHOP in phase 2 and after the supply is up, or
hold PD through the ramp, because the reset sets the first state.

#### Settling after a toggle

Settling is judged in the cycle right after a toggle, where it is worst. `int1_settle` holds
CHOP low and `int1_settle_chop` raises CHOP in phase 2 of cycle 1 and puts its steps in cycles
33 and 65, one after the toggle into C1 low and one after the toggle back, so both step signs
meet both chopper states. Each is one copy whose step cycle's phase 1 and phase 2 last one
period longer, and each phase is read at its normal end and at its held end. That gives the
settling error at the end of phase 2 (`err_pct`) and the error of int2's sample at the end of
the toggle's phase 1 (`sampled_err_pct`). At ss_cold on the extracted int1 the one-copy figures
agree with a second copy whose phases are not held within 0.0013% in every case. The two
benches took 6.6 and 12.8 minutes at ss_cold (`signoff sim`, machine shared), against 25 minutes
for the earlier bench with two copies in both states, and 8.8 and 17.8 minutes in CI. The rows `settle` and `settle_goal` read
`int1_settle`, and the project's rows `settle_chop` (the specification's 0.1% at ss_cold) and
`settle_goal_chop` (0.05% at every corner) read `int1_settle_chop`. The negative step after a
toggle at ss_cold reads 0.039% with CHOP high (0.012% with the chopper of fs/2). A waveform run
shows ota1's output common mode dipping to 0.81 V to 0.83 V in each phase 1 and recovering with
a time constant of about 250 ns, and about 3e-3 of that recovery reaches the differential
output with C1 high. It is within both limits, and its cause, ota1's common-mode loop, is not
mended.

#### Chopped offset

CI reads the part of the chopped offset that the period sets. `int1_toggle_charge` holds the
extracted int1 with int2 as load, clkgen with its counter and bias, and reads the net charge that
one pair of toggles leaves in Ci1 with the clock running, so that the switched-capacitor
common-mode feedback keeps refreshing. The counter's wait runs on a 130 ns clock, and the cycles
around each toggle at the real period. Four cycles before each toggle the run stops, reads
int1's output and sets the input for one cycle, so that each toggle starts within 0.6 mV of
zero and its 1e-3 loss adds nothing. Each jump is taken against later cycles with the same D in
the new chopper state, and `chop_residual_uv` is the pair's charge over 64 Cs1 at the input. A
known 6.4 fC (two bench capacitors of 4 fF stepped by 0.8 V onto Cs1's top plates in phase 2)
shows the resolution in the same run. Tightening reltol to 1e-5 and chgtol to 1e-16 moved the
toggle charges by under 0.01 fC on the matched circuit, at five times the run time.

| mismatch sample (tt, extracted int1) | toggle charge | `chop_residual_uv` | known charge read | run time |
|---|---|---|---|---|
| 1 | +3.945 fC | +30.81 uV | -5.65% | 5.6 min |
| 2 | +3.926 fC | +30.67 uV | -5.65% | 5.6 min |
| 3 | +0.134 fC | +1.05 uV | -5.57% | 5.6 min |

The known charge reads 5.6% low because it is referred through a copy of the kit capacitor,
which lacks the extraction's 117 fF of wiring across Cs1, and the residual does not depend on
that copy. CI judges two samples at tt (`chop_residual` within 50 uV, `chop_known_charge` within
10%), because a run takes 6 to 8 minutes. The bench has not been run at ss_cold or ff_hot.

The closed-loop reading stays outside CI. `int1_chop_offset` runs 40 cycles for the common-mode
loops to settle and then fits 128 cycles, two chopper periods, at reltol 1e-6: D follows a
pattern that meets each pair of chopper state and D at two output levels, and the toggle cycles
are fitted for one charge in each direction and a common loss. `make chop-offset` runs four
mismatch samples and the matched circuit at tt with the seeds of `int1_toggle_charge`, and
`make chop-resolution` the known inputs. A sample takes more than two hours: samples 1 and 2,
started side by side, had run for 117 minutes of processor time each without finishing when
this was written, so no closed-loop reading at the 64-cycle period is recorded yet, and
`make chop-resolution` has not been run.

The check that the residual follows the period was run first, on the two samples of the first
cut with a toggle every second cycle (the counter tapped after its first stage, in a patched
copy). It read -121 uV and -380 uV against 321 uV and 246 uV every cycle, which is not a halving,
but the two readings are of different circuits: the counter's devices come ahead of int1 in the
netlist, so for the same seed every device of int1 and ota1 drew another value. The fit of the
every-second-cycle runs separates the cycles that hold a toggle from those that do not. Their
toggle parts (-280 and -1456 uV cycles a pair) predict about -55 uV and -39 uV at 64 cycles, and
their part that the period does not set reads -50.5 uV and -16.1 uV (samples 1 and 2,
schematic, tt). That part is not toggle charge, `int1_toggle_charge` does not see it, and its
source is not found. The chopped offset therefore stands in `signoff/pending` (chop_offset).

`make drift` reads each mismatch sample at -20, 27 and 85 C at tt, with CHOP low from
`int1_offset` (ota1 and bias, schematic) and with CHOP high from `int1_toggle_charge` (the toggle
part only, extracted int1), and fits a line through the three. The two benches draw their
samples over different netlists, so a sample's two rows are not one circuit, and the chopped rows
leave out the part that the period does not set. `make drift JOBS=6`, 18 runs in 15 minutes:

| sample | CHOP | -20 C | 27 C | 85 C | drift |
|---|---|---|---|---|---|
| 1 | low | 288.78 uV | 280.86 uV | 273.86 uV | -0.141 uV/C |
| 1 | high | 29.14 uV | 30.81 uV | 31.41 uV | 0.021 uV/C |
| 2 | low | 529.78 uV | 532.36 uV | 541.40 uV | 0.112 uV/C |
| 2 | high | 28.78 uV | 30.67 uV | 31.21 uV | 0.023 uV/C |
| 3 | low | -185.11 uV | -190.23 uV | -199.74 uV | -0.140 uV/C |
| 3 | high | -0.54 uV | 1.05 uV | 1.21 uV | 0.016 uV/C |

The toggle part drifts by about a sixth of the plain offset's drift, and every reading stays
within 32 uV from -20 C to 85 C.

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
PD falls, three whole chopper periods, with `against_int2` and the supply current in chop mode.
It stops if C1 stands in any judged cycle in another state than the toggles at every 32nd cycle
after PD falls give. It has a configuration of its own, `signoff/modes.toml`, so that its three
runs, the longest of CI, start at once. In CI (commit df70aae, joined extraction of int1) it
read 0.122 uA, 0.059 uA and 9.05 uA with PD high at tt, ss_cold and ff_hot, then a ones density
of 0.750 at every corner with no decision against int2, and 276.0 uA at tt in chop mode, 0.3 uA
over `dsm_dc` with CHOP low now that the chopper drivers switch once in 32 cycles. At ff_hot the
power-down current is leakage, most of it in clkgen's wide drivers and the quantizer (a
per-block split on the schematic gave 5.4 uA and 2.3 uA before the counter, whose 138
transistors add about 0.9 uA at ff_hot).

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
43.1 minutes for `dsm_pd_chop` at tt with the same settings, and KLU (`.options klu`) then took a
third off each time point with the same figures to the last printed digit, so every
whole-circuit bench and the settling and step benches set it. The device bypass (`bypass=1`)
moved one decision of 192, so it is not used.

### Profile

`rusage` over the first 8 us of `dsm_dc` at tt on the extracted int1 (the circuit before the
counter, one run on a loaded machine): 10,961 time points, 7,943 accepted and 3,018 rejected,
43,235 Newton iterations and 3,016 circuit equations, 79.0 s of analysis, of which 56.5 s load
the devices, 11.7 s factor and 2.8 s solve the matrix. The same 8 us of `dsm_pd_chop` hold PD
high and take 1,959 points and 13.8 s. About 450 of the 490 points of a clock period fall near
the four phase edges. A step limit of 20 ns instead of 10 ns saved 1% of the iterations, the
Gear method cost 33% more, and a truncation error tolerance (`trtol`) of 14 and 28 saved 14% and
35%. The whole circuit by block (the extracted int1 with its fingers joined):

| block | transistors | other devices | internal nodes |
|---|---|---|---|
| clkgen, with the chopper counter | 318 (180 before the counter) | 0 | 124 |
| int1 (extracted) | 128 | 947 (MIMs and wiring capacitors) | 81 |
| int2 with ota2 and six bootsw | 101 | 47 | 98 |
| trimdac | 97 | 163 (126 unit MIMs, divider) | 59 |
| quant | 29 | 8 | 12 |
| bias | 22 | 10 | 8 |
| dsm, in all | 695 | 1,181 | 437 |

The device load sets the time, so the counter's 138 transistors cost 32% more time an iteration
in a whole-circuit run with the same time points (first 8 us of `dsm_pd_chop` at tt, old and
new clkgen side by side).

### Measures

| measure | saving | proof |
|---|---|---|
| each configuration runs with its share of the cores (dsm 3, int1 2, modes 3 of 8), so that together they fill the machine and no more | runs no longer slow each other beyond the cores | the run times below |
| `dsm_pd_chop` in a configuration of its own, so that its runs start first | its runs no longer wait for the 100 runs ahead of them in `signoff/dsm.toml` | the same |
| `int1_settle` as one copy in each of two benches, one a CHOP state | the longest settling run from 25 to 13 minutes; about the same core-minutes, since the chop steps now follow toggles 32 cycles apart | one copy against two at ss_cold within 0.0013% |
| `dsm_dc` at `trtol=28` | 34% of the iterations over the whole run at tt | ones, `against_int2` at 0 and `idd` within 0.1 uA at tt, the same ones at ss_cold and ff_hot |
| `trim_weights` with bench phases in place of clkgen | 4 times faster a sample (16 s against 65 s) | weights within 0.0003 mV without mismatch |

`dsm_pd_chop` keeps the usual tolerance, because at `trtol=28` its counter gained 16 counts once
at tt, which its guard on C1 caught (`doc/failures.md`).

### The last CI run

`scripts/run_time.py` writes this table from the run folders of CI on commit df70aae (fresh
clone, empty HOME, 8 cores), each run's minutes from its deck's time to its log's. Two
simulations of `make chop-offset` ran beside it on the same machine.

| configuration | bench | runs | longest run (min) | core-minutes |
|---|---|---|---|---|
| modes | dsm_pd_chop | 3 | 48.1 | 141.5 |
| dsm | dsm_dc | 3 | 25.1 | 70.8 |
| int1 | int1_settle_chop | 3 | 17.8 | 48.8 |
| int1 | int1_settle | 3 | 8.8 | 25.8 |
| dsm | model | 3 | 7.1 | 20.7 |
| dsm | trim | 60 | 0.5 | 20.6 |
| dsm | quant_offset | 30 | 0.9 | 20.1 |
| dsm | fault int2_cs2b_size: model | 3 | 8.0 | 19.7 |
| dsm | trim_array | 3 | 4.9 | 14.3 |
| dsm | int1_toggle_charge | 2 | 6.5 | 13.1 |
| dsm | fault clkgen_counter_carry: clkgen_check | 3 | 4.3 | 10.7 |
| dsm | clkgen_check | 3 | 2.5 | 6.8 |
| dsm | quant_delay | 1 | 5.0 | 5.0 |
| dsm | cal_flow | 1 | 2.6 | 2.6 |
| dsm | fault quant_latch_length: quant_delay | 1 | 2.6 | 2.6 |
| dsm | cal_sim | 1 | 1.9 | 1.9 |
| dsm | fault cal_rounding_count: cal_sim | 1 | 1.9 | 1.9 |
| dsm | int1_offset | 60 | 0.0 | 0.8 |
| dsm | quant_compare | 1 | 0.8 | 0.8 |
| dsm | fault ota1_chopper_crossover: int1_loop | 3 | 0.3 | 0.8 |
| dsm | int1_loop | 3 | 0.2 | 0.6 |
| dsm | ota1_noise | 3 | 0.1 | 0.2 |
| dsm | bootsw_stress | 3 | 0.1 | 0.2 |
| dsm | int2_loop | 3 | 0.0 | 0.1 |

That run took 4,341 s (72 minutes) and 430 core-minutes, and its longest run was
`dsm_pd_chop` at ss_cold, 48.1 minutes, against the aims of 30 minutes, 180 core-minutes and
20 minutes a run. The three `dsm_pd_chop` runs alone took 141 core-minutes: each whole-circuit
cycle costs 32% more with the counter, and the run holds 272 cycles at the usual tolerance. On a
machine of 2 cores the run would not end within CI's 120 minutes. The budget stands in
`signoff/pending` (run_time) with these figures. The next measures are a leaner counter (about
28 transistors can go), the dsm share raised once the modes runs end, and a whole-circuit chop
run that the truncation tolerance does not break.

## Crossings

`make crossings` runs each block's shortest bench once, outside CI, at the corners where the
specification's ranges cross (slow and cold, fast and hot at 1.62 V, slow and hot, passives
against transistors, and sf and fs for the latches and the clock logic), and the whole modulator
at 0.8 of full scale and from an overload. It writes `doc/crossings.md` with each figure that
the benches print, its corner and the command. The run recorded there was made with the
choppers, the power-down and the compact int1, but before the chopper counter, when the choppers
toggled every cycle. It has not been made again on the counter, and the crossings script does
not know `int1_settle_chop` yet (`signoff/pending`, crossings_rerun).

- int1's extracted settling error stays within 0.032% at every crossing, in both chopper states,
  against the specification's 0.1% and the project's 0.05%.
- The whole modulator at 0.8 of full scale reads a ones density of 0.901 at ss_cold and ff_hot
  with no decision against int2, and the overload run returns to 0.750.
- The chopper toggle's hold margin is at least 0.57 ns. bootsw's devices stay above 1.98 V for
  at most 0.45 ns an edge on one switch alone (bootsw_stress). In the whole modulator at 1.98 V
  that bound fails: in the first cycles after power-up XMK of int2's sampling switches stays
  above 1.98 V from drain to source for most of phase 1.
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
| CHOP | input, static | high chops ota1, with a chopper period of 64 cycles |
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
| clkgen | `circuits/clkgen.spice` | non-overlapping phases, early phases, comparator clock, gated switch controls, the chopper counter and phases, and power-down |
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
the trim of the current code. In chop mode ota1's offset and flicker change sign at every
toggle, 32 cycles apart from the 32nd cycle with CHOP high, as clkgen's counter does, because
they sit between the choppers. At each toggle int1's output loses `toggle_loss` of itself
(1e-3, as the chopped-offset bench measured on the chopper of fs/2), and a residual offset of the
choppers' injection (`chop_residual_uv`) can be added. The quantizer decides on int2's held
output plus its offset, and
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

It then runs a -6 dBFS 1 kHz sine over 131,072 cycles after 1,024 to settle, four records with
the noise seeds 1 to 4 with CHOP low and four with CHOP high, measures each with
`measure/spectrum.py`, and prints each mode's SNDR as the mean noise power of its four records
(`sndr_db`, `sndr_chop_db`, each record as `sndr_record_db` and `sndr_chop_record_db`). It then
runs the `dsm_dc` case (+300 mV, ones over cycles 33 to 224). The
quantizer offset is held at 18 mV, three times its design sigma. `make model-sweep` runs the
model over DC inputs from -1.0 to +1.0 of full scale at the three corners and writes
`doc/model_sweep.md`.

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| a1, a2, b2 | 0.2523, 0.2500, 0.1250 | 0.2521, 0.2528, 0.1264 | 0.2526, 0.2473, 0.1236 |
| Cs1 | 2.129 pF | 2.385 pF | 1.887 pF |
| ota1, ota2 DC gain | 68.9 dB, 64.6 dB | 69.9 dB, 66.5 dB | 65.4 dB, 60.1 dB |
| int1 slew rate (differential), time constant | 53.2 V/us, 7.08 ns | 23.4 V/us, 9.38 ns | 69.2 V/us, 9.20 ns |
| int1 settling window (model), phase 2 | 154.7 ns, 186.3 ns | 151.2 ns, 182.8 ns | 166.0 ns, 187.8 ns |
| sampled noise of int1's network, in band (estimate from .noise) | 8.10 uV | 6.98 uV | 9.47 uV |
| ota1 thermal (estimate from .noise), flicker in band | 5.93 uV, 6.36 uV | 5.36 uV, 6.21 uV | 6.64 uV, 6.66 uV |
| trim step | 0.503 mV | 0.542 mV | 0.465 mV |
| int1, int2 peak at -6 dBFS (differential) | 0.413 V, 0.175 V | 0.413 V, 0.178 V | 0.415 V, 0.174 V |
| SNDR, CHOP low, four records (mean noise power) | 82.05 dB | 82.25 dB | 81.48 dB |
| records, CHOP low | 82.34, 81.55, 81.80, 82.58 dB | 82.41, 82.77, 81.92, 81.94 dB | 81.60, 81.41, 81.37, 81.55 dB |
| SNDR, CHOP high, four records (mean noise power) | 82.06 dB | 82.57 dB | 81.45 dB |
| records, CHOP high | 82.08, 82.75, 81.45, 82.04 dB | 82.51, 82.72, 82.53, 82.52 dB | 81.44, 80.75, 81.76, 81.96 dB |

All from the model bench in CI on commit df70aae, with the fingers of the extracted int1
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
0.4 dB to 1.6 dB (design review, DR26).

One record's SNDR spreads with the noise seed by 0.33 dB (CHOP low) and 0.48 dB (CHOP high) at
one sigma at ff_hot (12 seeds, the model alone with the ff_hot parameters), as much as the
margin over the project's 81 dB there. A single record had read 81.60 dB plain and 81.34 dB
chopped at ff_hot, a loss from chopping, while the 12 seeds of that model gained 0.42 dB. At
ff_hot the lines add up as follows: quantization and distortion alone read 84.64 dB, thermal
(6.64 uV) and sampled noise (9.47 uV) predict 81.93 dB, where the runs without flicker averaged
82.05 dB, and flicker (6.66 uV) predicts 81.30 dB, where the plain runs averaged 81.43 dB. Taking
out the flicker is worth about 0.63 dB once the quantization noise is counted. With the 64-cycle
period and no toggle loss the chopped runs averaged 81.98 dB, the level without flicker, so the
flicker moved to 40 kHz leaves nothing measurable in band. The 1e-3 toggle loss costs 0.47 dB, a
noise line of about 5.7 uV at the input, since a share of int1's output (0.155 V rms at the
toggles) is taken once every 32 cycles, so chopped and plain end level at ff_hot (81.51 dB
against 81.43 dB, means of 12 seeds). The rows `sndr_goal` and `sndr_chop_goal` judge the mean
of four records, 0.48 dB and 0.45 dB over the goal at ff_hot in CI, where one chopped record read
80.75 dB. The sweep of the previous circuit kept the ones density within 0.0003 of the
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

A trim code holds only in the CHOP state in which it was found. The trim enters at the summing
nodes, outside the input chopper, while ota1's offset sits between the choppers, so a code found
with CHOP low cancels ota1's offset, and once CHOP rises the chopper removes that offset and
leaves the trim. CHOP therefore reaches cal through a two-flop synchronizer too, and every change
of it starts the search again from the MSB with SHORT high, before or after done. A part that
leaves reset with CHOP high starts again at the third falling edge, two cycles late. Each
8,192-cycle count holds exactly 128 chopper periods, so the chopped offset averages out within
it.

| port | direction | function |
|---|---|---|
| clk | input | the modulator's CLK |
| rst_n | input | asynchronous reset, active low |
| dout | input | DOUT, sampled on the falling edge of clk |
| pd | input | the modulator's PD |
| chop | input | the modulator's CHOP |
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
starts again), a power-down after done (the code is kept), CHOP raised after done and lowered
again (a search in each state, the chopped one around the model in chop mode), CHOP changed
twice during a search (it starts again from the MSB each time), CHOP high out of reset, and a
reset from time zero that counts any unknown output. Each search is
checked against its own counts of DOUT, against the nearest code of the table, and for the
sequence of SHORT, done and TRIM. Where the two candidate counts of the rounding step tie, either
code is accepted, because one count can err by about one count from the integrators' states at
the window ends.

In the `chop_done` case (3.02 mV of offset, a chopped residual of -1.02 mV) the search finds
code 26 with CHOP low and code 34 once CHOP rises, and code 26 again once it falls. Kept in chop
mode, code 26 would leave -4.02 mV at the input against -0.02 mV for code 34. The residuals of
these cases are far larger than the circuit's, so that the chopped code moves off mid-scale.
With the restart taken out of a copy of `cal.sv`, the bench reports 12 failures. `cal_sim` takes
about 2 minutes, and `cal_flow` on the changed logic reads no violation, setup slack of
19.149 ns and 19.611 ns and hold slack of 0.572 ns and 0.104 ns at the slow and fast corners
(`signoff sim`, before CI; the CI figures are in Results).

The `trim` bench (`benches/trim.py`) runs one mismatch sample at a time: int1's offset from the
`int1_offset` deck, the array's code-0 level and bit weights from `benches/trim_weights.sp`, and
ota1's noise, then the search in `rtl/cal.sv` around the model with that offset, table and noise,
with CHOP low. `trim_weights` drives the array's phases from bench sources in clkgen's order,
which gives the same weights as clkgen within 0.0003 mV without mismatch in less than half the
time. A mismatch sample draws other values than it did under clkgen, because the draws follow
the netlist's order.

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
| `tests/faults/clkgen_counter_carry.patch` | the toggle flip-flop clocked by stage 4 of the counter, the carry taken one stage early | `chop_half_period` and `chop_first_toggle`, 16 cycles at every corner |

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
make chop-offset  # closed-loop chopped offset, four mismatch samples and the matched circuit at tt (hours)
make chop-resolution  # the closed-loop bench's known inputs on the matched circuit (hours)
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
trim search can call it. `signoff sim signoff/dsm.toml int1_toggle_charge --corner tt` reads
the toggle charge of the matched circuit (about 8 minutes), and `signoff sim signoff/modes.toml
dsm_pd_chop --corner tt` runs the power-down and chop modes on the whole circuit. The
whole-modulator benches run at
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
