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
extracted by Magic (capacitance only), with every other block as a schematic. Rows with a bound
are the specification's; rows marked "own" are the project's. Rows that are not built yet are
listed in `signoff/pending`.

| row | limit | tt | ss_cold | ff_hot | view | run |
|---|---|---|---|---|---|---|
| ones density, +300 mV DC (ones_tt, ones) | 0.725 to 0.775 | 0.750 | 0.750 | 0.745 | extracted int1 | CI |
| decisions against int2 beyond 12 mV (decisions, own) | 0 | 0 | 0 | 0 | extracted int1 | CI |
| supply current (idd) | at most 560 uA at tt | 262 uA | 249 uA | 280 uA | extracted int1 | CI |
| int1 settling error, both step signs (settle) | at most 0.1% at ss_cold | | 0.0778%, 0.0304% | | extracted | CI, `signoff/int1.toml` |
| ota1 phase margin, phase 1 and 2 (pm_ota1) | at least 55 deg | 73.2, 83.6 | 75.0, 87.2 | 71.7, 80.6 | schematic | CI |
| ota1 common-mode margin (pm_cm1) | at least 50 deg | 96.3, 95.8 | 95.0, 95.3 | 98.4, 97.9 | schematic | CI |
| ota2 phase margin, phase 1 and 2 (pm_ota2) | at least 55 deg | 68.1, 82.0 | 70.0, 85.6 | 66.5, 79.3 | schematic | CI |
| ota2 common-mode margin (pm_cm2) | at least 50 deg | 96.6, 96.8 | 94.4, 94.9 | 101.7, 102.2 | schematic | CI |
| quantizer decision, +1 mV and -1 mV (tdecide) | at most 4 ns at ss_cold | | 0.955 ns, 0.955 ns | | schematic | CI |
| quantizer offset sigma, 30 samples (qoffset_stretch) | stretch, at most 8 mV | 3.66 mV |  |  | schematic | CI |
| lead over a plain strong-arm, 1 mV and 10 uV (quant_vs_plain_1mv, _10uv, own) | at least 0 at ss_cold | | 0.058 ns, 0.230 ns | | schematic | CI |
| ota1 thermal noise at the input (ota1_thermal, own) | at most 8 uV | 6.06 uV | 5.48 uV | 6.81 uV | schematic, estimate from .noise | CI |
| ota1 flicker noise at the input, 10 Hz to 10 kHz (ota1_flicker, own) | at most 8 uV | 6.45 uV | 6.30 uV | 6.74 uV | schematic | CI |
| int1 offset at the input, 20 samples a corner (int1_offset_range, own) | within 13.4 mV | -0.79 to 0.52 mV | -0.80 to 0.53 mV | -0.79 to 0.51 mV | schematic | CI |
| trim step, smallest and largest, in LSB (trim_step_min, trim_step_max, own) | 0.5 to 1.5 | 0.9998, 1.0011 | 0.9990, 1.0013 | 0.9993, 1.0003 | schematic | CI |
| trim at code 32 (trim_zero, own) | within 0.25 mV | 0.0003 mV | 0.0002 mV | 0.0000 mV | schematic | CI |

"CI" is `.ci/run` in a fresh clone with an empty HOME, which runs `signoff run` on
`signoff/dsm.toml` and `signoff/int1.toml` side by side. It ended in SIGNOFF OPEN for dsm and
SIGNOFF PASS for int1 in 2820 s (47 minutes) on 8 cores, against an aim of 30 minutes. The
whole-modulator and settling benches on the extracted int1 take most of it.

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

ota1 and bootsw hold devices only, because int1 draws them. int2 and the benches that hold them
as schematics add their estimated wire loads from outside, by hierarchical node names
(`xsap.cp`, `xota.foldp`).

## Not built yet

- The real-number model (`sndr`, `sndr_stretch`, `ones_model` and the agreement goal), the trim
  search bench (`offset_trimmed`, `offset_untrimmed`), the calibration logic with its bench and
  flow (`cal_*`), the spectrum measurement and the datasheet.
- The second circuit fault (one that moves a model figure) and the logic fault. The planted
  faults so far are `tests/faults/quant_latch_length.patch` (the second latch's PMOS pair drawn
  3.5 um long instead of 0.35 um, `tdecide` 5.80 ns at ss_cold) and
  `tests/faults/int1_cap_assignment.patch` (a typo in the array's mirror table that gives Cs1P
  two units and Cs1N six, caught by LVS).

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
