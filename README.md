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

RESULTS_TABLE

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

`make CORNER=ss_cold` runs the modulator at another corner. `make` and `make test` stop with a
message when `$PDK_ROOT`, ngspice or signoff is missing. CI runs `.ci/run`, which installs what
it needs, runs `make test` and prints the pending list.

## Documents

- `doc/design_review.rst` holds the review findings, their fixes and the runs that cover them.
- `doc/failures.md` keeps the design failures met so far, with cause and fix.
- `doc/switches.md` holds the switch on-resistances, written by `make switches`.
