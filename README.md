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

Every figure below is from the schematic (view: schematic, with estimated wire loads and kit
junction areas), simulated in ngspice through `signoff`. The run is named as the command that
made it. Rows that are not built yet are listed in `signoff/pending`.

| row | limit | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|
| ones density, +300 mV DC (ones_tt, ones) | 0.725 to 0.775 | 0.750 | 0.750 | 0.755 | `signoff sim signoff/dsm.toml dsm_dc` |
| supply current (idd) | at most 560 uA at tt | 239 uA | 229 uA | 254 uA | `signoff sim signoff/dsm.toml dsm_dc` |
| int1 settling error, both step signs (settle) | at most 0.1% at ss_cold | | 0.0014%, 0.0019% | | `signoff sim signoff/dsm.toml int1_settle --corner ss_cold` |
| ota1 phase margin, phase 1 and 2 (pm_ota1) | at least 55 deg | 75.6, 90.4 | 78.3, 95.7 | 73.7, 87.0 | `signoff run signoff/dsm.toml` |
| ota1 common-mode margin (pm_cm1) | at least 50 deg | 94.8, 100.1 | 95.1, 105.3 | 93.7, 97.4 | `signoff run signoff/dsm.toml` |
| ota2 phase margin, phase 1 and 2 (pm_ota2) | at least 55 deg | 69.6, 83.2 | 71.0, 86.6 | 68.8, 81.0 | `signoff run signoff/dsm.toml` |
| ota2 common-mode margin (pm_cm2) | at least 50 deg | 87.4, 94.3 | 85.4, 98.0 | 88.1, 92.8 | `signoff run signoff/dsm.toml` |
| quantizer decision, +1 mV and -1 mV (tdecide) | at most 4 ns at ss_cold | | 1.397 ns, 1.399 ns | | `signoff run signoff/dsm.toml` |
| quantizer offset sigma, 30 samples (qoffset_stretch) | stretch, at most 8 mV | 3.59 mV | | | `signoff run signoff/dsm.toml` |

The summing nodes of both integrators sit within 5 mV of 1.2 V and their outputs within 8 mV of
0.9 V at every corner (`dsm_dc`, which prints them as `sum1_cm_v`, `out1_cm_v`, `sum2_cm_v` and
`out2_cm_v`). The quantizer decides in 0.93 ns at tt and 0.71 ns at ff_hot
(`signoff sim signoff/dsm.toml quant_delay`), which no row judges.
clkgen keeps 7.40 ns of non-overlap between the phases and opens the early phases at least
1.88 ns ahead at ss_cold (`signoff sim signoff/dsm.toml clkgen_check --corner ss_cold`).

A whole `.ci/run` in a fresh clone gave the same figure for every row and ended in SIGNOFF OPEN
in 710 s on 8 cores, against an aim of 30 minutes.

The settling row holds only on the schematic here. The specification judges it on the extracted
layout, so it stays open until int1 is drawn (see below).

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
| dsm | `circuits/dsm.spice` | the modulator |

## Not built yet

- **int1 layout.** int1 (ota1, its bootstrapped switches and switches, Cs1 and Ci1) is drawn by
  `layout/int1.py`. Once drawn it becomes a leaf and gets its own configuration,
  `signoff/int1.toml` of kind analog, which must pass DRC and LVS and run `int1_settle` on the
  extracted int1 at ss_cold against the 0.1% limit. The schematic figure above does not stand in
  for that run. It is listed as `int1_layout` in the pending list.
- The real-number model (`sndr`, `sndr_stretch`, `ones_model` and the agreement goal), the trim
  bench (`offset_trimmed`, `offset_untrimmed`), the calibration logic with its bench and flow
  (`cal_*`), the spectrum measurement and the datasheet.
- The second circuit fault (one that moves a model figure), the layout fault and the logic fault.
  The one planted fault so far, `tests/faults/quant_latch_length.patch`, draws the quantizer's
  first latch pair 3 um long instead of 0.3 um, and `tdecide` then reads 6.57 ns at ss_cold
  (`signoff sim signoff/dsm.toml quant_delay --corner ss_cold` on a patched copy).

## Use

The project needs ngspice, the SKY130 kit under `$PDK_ROOT` and `signoff`, the sign-off tool
that judges every figure against the specification's limits. Only a run that ends in
SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failing item on the
pending list, `signoff/pending`, with its measured figure and reason.

```
make          # the whole modulator at tt: ones density and supply current
make test     # signoff run on every configuration in signoff/
make switches # switch on-resistance at each corner, written to doc/switches.md
```

`make CORNER=ss_cold` runs the modulator at another corner. The block checks that no row judges
run by name, for example `signoff sim signoff/dsm.toml clkgen_check --corner ss_cold` (phase
non-overlap and early-phase lead) and `signoff sim signoff/dsm.toml trimdac_check --corner tt`
(trim charge per code, about 20 minutes). `make` and `make test` stop with a
message when `$PDK_ROOT`, ngspice or signoff is missing. CI runs `.ci/run`, which installs what
it needs, runs `make test` and prints the pending list.

## Documents

- `doc/design_review.rst` holds the review findings, their fixes and the runs that cover them.
- `doc/failures.md` keeps the design failures met so far, with cause and fix.
- `doc/switches.md` holds the switch on-resistances, written by `make switches`.
