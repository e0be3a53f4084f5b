# Design failures

Each entry is a failure met while designing, with its cause and the fix. The run that showed it is
named where it was a bench of the project.

## OTAs and bias

- **Low DC gain.** The first bias and OTA gave 56 dB. The PMOS sources and cascodes at L = 0.5 um
  set a low output resistance. Sources at W = 8 um, L = 1 um and cascodes at W = 3.75 um,
  L = 0.75 um give 63 dB at tt.
- **Common-mode crossover read at 165 Hz.** A 1e6 H DC-hold inductor in the loop bench resonated
  with the pF capacitors near 160 Hz. The inductors are now 1e9 H and the sweep starts at 1 kHz.
- **Singular operating point in int2's phase 2 network.** The shorted Cs2a bottom plates touched
  only capacitors, ngspice fell back to a false point with the outputs 70 mV apart, and the DC
  check of `int2_loop` stopped the run. The bench splits the short into two 150 ohm halves and
  holds the midpoint at VCM with a bench inductor.
- **ota2 output common mode at 1.01 V to 1.19 V.** ota2 was typed out with older PMOS unit
  sizes than bias used. The DC check of `int2_loop` caught it, and both OTAs are now typed out by
  `scripts/ota.py` from the same units.
- **Mismatch drawn per finger.** Every kit device written with `m=N` drew the mismatch of one
  finger, because the kit divides by sqrt(l w mult) and ngspice's `m` leaves `mult` at 1. ota1's
  offset sigma at its input read 11.42 mV at tt (worst of 20 samples 22.0 mV), 11.64 mV at ss_cold
  and 11.30 mV at ff_hot. With `mult=N` beside every `m=N` the first-cut sizes gave 2.22 mV,
  2.25 mV and 2.21 mV, and the resized ota1 gives 0.286 mV, 0.287 mV and 0.286 mV (20 fixed
  seeds, ota1 and bias in unity feedback with the phase 2 switch states, scratch deck with the
  header that signoff writes).
- **ota1 noise four times its budget.** The first cut gave 14.96 uV of thermal and 30.7 uV of
  flicker noise at the modulator input at tt (`ota1_noise` run on the first-cut netlist). The
  CMFB sinks (18 um2 a side) carried most of the flicker, and the folding sources had 2.15 times
  the input pair's gm. The sinks and sources are now long units of low gm per current, the CMFB
  steers 8 of 18 sink units and a fixed part on VBN carries the rest, and the pair is 512 um2 a
  device in weak inversion.
- **Wider pair raised the thermal noise.** The weak-inversion pair halved the noise density, but
  its higher gm pushed the loop's noise bandwidth to 54 MHz, and the sampled thermal noise read
  8.7 uV to 9.5 uV. The pair now runs at 48 uA a side with a 1.15 pF MIM across the outputs,
  which holds the noise bandwidth near 35 MHz and the ss_cold crossover at 19 MHz. Thermal noise
  reads 5.5 uV to 6.8 uV.
- **Gain lost at ff_hot.** The first long source unit (w = 4, l = 4) with 0.24 V across it sat at
  the edge of saturation at ff_hot, and DC gain fell to 58.3 dB. A w = 6, l = 4 unit with 0.26 V
  (65 kohm in bias) gives 63 dB to 69 dB at every corner.
- **Output common mode 14.6 mV low at ff_hot.** The tail runs at 0.59 V drain-source against
  0.36 V in its bias reference, so it carries 1.8% more current at ff_hot. With 6 of 18 sink
  units steered the CMFB could not take it up. Steering 8 units leaves 11 mV.

## Integrators

- **int2's summing nodes 60 mV below VCMI.** In the first `dsm_dc` at tt they sat at 1.14 V.
  Cs2a's bottom plates were shorted together in phase 2 by a bootstrapped switch, which draws
  about 40 fC from its input each time it closes. The shorted pair floats, so that charge reached
  the summing nodes every cycle. Each Cs2a plate now returns to VCM through its own bootstrapped
  switch, and the summing nodes sit at 1.198 V. The mean of the phase 2 levels is still 0.9 V.

## Quantizer

- **Losing output left at 0.73 V.** Near the offset the second latch could decide against the
  first and leave VOP or VON floating close to the NOR threshold. A small NMOS cross-coupled pair
  on VOP and VON pulls the losing side to ground.
- **Offset of 28.9 mV at nominal.** The offset search ran with a 0.5 ns time step. At 0.1 ns it
  agrees with a 0.02 ns run to within 25 uV.
- **Offset check failed on 2 of 30 samples.** The closing check at +-0.1 mV around the found
  offset met up to 0.12 mV of hysteresis between the two presets. The check now sits at
  +-0.5 mV. The cause of the hysteresis is not proven.
- **Both-high state only reported.** The first `quant_delay` printed a message when D and DB
  were both high and went on. It now stops with an error and prints no figure.
- **Dual strong-arm slower than a plain strong-arm.** At ss_cold the first cut decided 1 mV in
  1.152 ns and 10 uV in 2.987 ns against 0.913 ns and 1.446 ns for a plain strong-arm of the same
  input pair and tail (`quant_compare`, scratch run). Its second latch waited for MN and MP to
  fall a PMOS threshold below VDD. Doubling or tripling the standard second-latch devices moved
  the 10 uV time by at most 0.24 ns, because MN and MP stall near an NMOS threshold for a small
  input and leave a standard PMOS about 0.35 V of overdrive. Low-threshold devices in the second
  latch and the first latch brought it to 0.815 ns and 1.176 ns, ahead of the plain strong-arm.
- **Memory of the last decision, up to 16 uV at tt.** With the wider NOR latch and a narrow NMOS
  pair in the second latch, a 10 uV input could not flip the latch away from its last decision,
  because the side that must flip carries the NOR latch's Miller load. A low-threshold NMOS pair
  of W = 1.5 um brings it under 0.6 uV at tt, ss_cold and ff_hot.
- **Planted fault no longer caught.** After the change the first latch drawn 3 um long read
  1.82 ns at ss_cold, inside the 4 ns limit. The planted fault now draws the second latch's PMOS
  pair 3.5 um long instead of 0.35 um, which reads 5.80 ns (`quant_delay` at ss_cold on a patched
  copy).

## Clocks, switches and trim

- **2.09 V across the bootstrapped switch at ff_hot.** Closing onto a plate still at the other
  reference put 2.09 V from gate to drain of the main device. XMT is now 0.6 um long, which slows
  the gate rise and keeps the worst device voltage at 1.93 V.
- **Trim charge counted over the wrong window.** A window from P1 falling to P1 rising counted
  the turn-off charge of the phase 2 switches without its return, so code 32 read -0.35 mV. The
  trim check now counts from P1E falling to P2E falling.
- **Code 32 of the trim array read -0.10 mV, and the step into the MSB 0.36 mV.** The error was
  in the measurement, not in the circuit. trimdac_check held the top plates on ideal sources, and
  under the trapezoidal rule the source current flipped sign from one time point to the next
  (+-5.6 uA at 785 ns, still +-0.32 uA at 900 ns). `meas integ` does not equal the trapezoidal
  sum of the stored points, so each side read up to 0.3 fC off. Summed with `integ()`, the same
  run gives 0.00001 fC at code 32 and 0.504 mV for the step from 31 to 32. Switch injection, the
  MSB's reset and step taps, tap loading and the phase timing were each checked and ruled out.
  The new `trim_array` bench reaches the top plates through int1's own top-plate switches and
  reads every charge from the running trapezoidal sum. It measures code 32 within 0.0004 mV and
  every step within 0.0013 LSB of the mean at tt, ss_cold and ff_hot. The earlier -0.35 mV
  window entry above probably held the same error; it was not run again.
- **`meas integ` off through the real switch path too.** At a 0.5 ns step it read one cycle
  6.5 fC low on each side. `trim_array` samples `integ()` of each summing-node current at window
  edges where both summing-node switches are open.
- **Timestep too small in the first `trim_array`.** The code counter's pulse edges from different
  sources met within rounding of each other. The bits now change 2 ns apart.
- **2.04 V across bootsw devices at ff_hot, for under half a nanosecond an edge.** When the switch
  opens, the boost plate CN undershoots ground by about 90 mV, so XMU, XMP, XMT and XMK see 2.02 V
  to 2.045 V. `bootsw_stress` at ff_hot now prints the longest time any device spends above
  1.99 V: 1 ns in all over its four cycles. The stress is kept and written down here and in the
  design review (DR17), because it lasts well under a nanosecond at each edge and the 1.8 V
  devices see it only at the top of the supply range.

## Benches

- **A quarter of the decisions against int2.** At ngspice's default tolerance (reltol 1e-3) the
  dual strong-arm decided against the sign of int2's held output in 46 of 192 judged cycles of
  `dsm_dc` at tt, while the ones density still read 0.750. With `reltol=1e-4` in the deck the
  same run decided against int2 in 0 of 192 cycles, at 11 min 7 s against 5 min 49 s (1.9 times
  the run time; first-cut circuits, both runs on the same netlists). `dsm_dc` now sets the
  tolerance and prints the count as `against_int2`, held at zero by the row `decisions`.
- **Extracted int1 walked to a rail before the settling presets.** The 40 hold cycles of
  `int1_settle` kept D and DB low, so the bottom plates floated in phase 2. The extracted int1's
  plates carry unequal parasitics (42 fF and 76 fF to VSS), and the hold cycles walked its output
  far enough that the presets reached only -0.02 V and +0.26 V instead of the swing limits, so the
  steps did not start where they should (0.037% and 0.075% at ss_cold in the crossings run). D
  and DB now take turns through the hold cycles, which keeps the plates driven and int1 near zero.
- **int1 offset bench read zero.** Its first version closed the common-mode loop with inductors
  from both outputs to one node, which shorts the outputs together at DC, so every sample read
  0 mV. The output mean is now taken through two 100 Mohm resistors.
- **A settling run on the wrong view.** Once `signoff/int1.toml` named int1's layout, a settling
  run meant for the resized schematic simulated the extraction of the older layout. The
  schematic run was repeated with `--schematic`, and the layout was redrawn from the new sizes.

- **`>` in ngspice's control language.** Inside `let` it is read as an output redirection and
  wrote a file. Comparisons now use `gt` and `lt` inside `if`.
- **Mismatch differed between scratch runs and signoff.** signoff runs ngspice in the `hsa`
  compatibility mode, which scratch runs did not set.
- **Settling read 0.17% to 0.34% after a faster settling bench.** The first `int1_settle` clocked
  its reference copy four times slower over the whole run and took 20 minutes. Slowing the
  reference only after the hold cycles made it differ from the copy under test by about 0.45 mV
  at both steps, whichever their sign, so the figure measured a change of clock rate, not
  settling. Each reference copy now runs at the same rate and holds only the measured
  integrating phase 3 periods longer. The run reads 0.0019% at ss_cold in 13 minutes.
- **Positive step started 0.3 V short of the swing limit.** The hold cycles leave D and DB low, so
  int1 drifts to about +0.19 V before the presets, and four presets reached only -0.41 V. Six
  presets now reach -0.71 V and eight reach +0.81 V, so each step starts at the limit that its
  first kick drives the output towards.
- **Settling read 1.51% at ff_hot from a race in the bench.** `int1_settle` on the compact int1
  read 0.19% at tt and 1.51% at ff_hot with CHOP low, both figures steady into the next phase 1,
  and the same deck on Magic's unjoined netlist read 0.129%. The bench switched D and DB on the
  CLK edge, while P2 was still high. FD and FN follow D within a nanosecond, so a bottom plate
  moved towards the next cycle's reference before its top plate had left the summing node, and
  the copy under test and its reference copy caught different parts of that charge (a 4 mV
  difference in phase 1 before the negative step, waveforms of the ff_hot run). In the modulator
  D changes only after CLKQ, which rises with P1. The bench now changes D and DB a quarter period
  into phase 1, and the errors read 0.0035% to 0.016% (CHOP low, `signoff sim signoff/int1.toml
  int1_settle` at tt, ss_cold and ff_hot).

## Layout

- **ota1's mirrors off in the extracted int1.** The first layout drew long devices with fewer,
  wider fingers of the same total width (the tail as 8 fingers of 12 um, the sinks and sources
  likewise). LVS compares total width and passed, but the kit's narrow-width effects changed the
  mirror ratios against bias's 2 um units, and the extracted int1 held its outputs at 0.62 V to
  0.67 V instead of 0.9 V. `int1_settle` read 0.376% at ss_cold. Every finger is now one schematic
  unit, long devices take several rows, and the outputs sit within 40 mV of the schematic's.
- **Bootstrapped switches weak at ss_cold in the extracted int1.** The first CI run with the drawn
  int1 read a ones density of 0.901 at ss_cold for a +300 mV input (0.750 at tt and ff_hot), and
  the settling presets reached only -0.04 V. The drawn wiring put 72 fF on each boost plate CP and
  120 fF on each switch gate G (tracks of 150 um to the spines), against a 213 fF boost cap, so
  the gate rose only about 0.85 V above the input at 1.62 V. The boost cap is now 28 um square
  (1.6 pF). The extracted int1 then presets to -0.683 V at ss_cold (-0.692 V on the schematic at
  tt), and the input plates follow the input (scratch run of the settling stimulus at ss_cold).
  The larger cap lifts the gate faster and higher, and `bootsw_stress` at ff_hot now reads 2.11 V
  on XMS and 2.10 V on XMU, over its 2.08 V, for 3.2 ns in all over four cycles. This is open:
  a slower gate rise or shorter bootsw wiring in the layout, which would let the cap shrink, is
  the next step.
- **Floating dummy ring.** The shorted dummy units of the capacitor array were first left
  floating, and the extracted `int1_settle` stopped on a singular matrix at their node. The ring
  is now one met3 plate tied to VSS.
- **Bootstrap wells on their own net.** The wells of XMP and XMT in each bootsw were drawn on a
  net spelled `_cp` while the schematic has `_CP`, so LVS found three unmatched wells. The names
  now come from the flattened schematic.
- **Implant, lvtn and metal rules.** The first DRC run failed on nsdm, psdm and lvtn spacing
  between units (0.24 um against 0.38 um), on met3 and met4 area at lone via pads, and on met4
  notches where a via pad sat 0.1 um from a capacitor plate. Diffusion breaks are now 0.8 um,
  via pads 0.5 um square, and the pad joins are as wide as the pads.
- **Latch-up distance.** Magic's LU.2 and LU.3 want every diffusion within 15 um of a tap. Taps
  only at the ends of each run failed on long runs. Every run now has a tap strip along its gate
  bars, and runs with fingers taller than 10 um get a second strip above them.
- **Tap contact enclosure.** A 350 nm tap strip left 90 nm of tap around its contacts, under
  licon.7's 120 nm. The strip is 440 nm tall.
- **Wide met3 notches.** Links 0.6 um wide between the dummy plates left notches that Magic's
  met3.3c flags beside wide metal. The ring's plates are now joined over their whole width.

- **Bootstrap stress set by the bottom-plate release, not the cap.** Shrinking the boost cap
  alone could not bring bootsw's devices within 0.5 ns an edge above 1.98 V at ff_hot. CN was
  released on CKB, floated while Z and G drew charge through the cap, dipped below ground and
  lifted CP above VDD, which put up to 2.09 V on XMU, XMP and XMT. CN is now released by an
  inverter on X, so it is let go only once G has risen, and the cap is back to 0.27 pF for the
  compact wiring (22 fF to 42 fF on the boosted nodes against 110 fF to 155 fF before).
  `bootsw_stress` reads at most 0.45 ns an edge at ff_hot and ff_rc_high.
- **CMFB spine beside a bottom plate.** In the first compact int1 the CMFB spine ran beside BP,
  which swings 0.6 V every phase, with 25 fF of coupling. The kick left a slow differential tail,
  and `int1_settle` read 1.65% at ff_hot with CHOP low against 0.001% on the schematic. The spine
  now runs between VSS and VDD, and the same run on Magic's netlist reads 0.129%, while CI's run
  on the netlist with joined fingers reads 1.511% for the same case. Either is over the
  project's 0.05% goal. The CMFB node couples unequally to the two outputs (19.5 fF and 40.8 fF), which is
  the next thing to mend.


## Model, calibration and measurement

- **Slow first step run for the model.** `benches/int1_step.sp` first asked for 0.2 ns steps,
  which ngspice takes as the largest step over the whole run, not only over the saved cycle. The
  extracted int1 then took 6.5 minutes at tt. At 0.5 ns it takes about 3 minutes, and the tail
  fit stays above the run's own tolerance because it uses only the part of the tail from 8% to
  1% of the step.
- **Phase 2 of the wrong cycle.** The first fit of the step run took the first point with the
  phase-2 clock high as the window's start, but the saved cycle begins while the previous
  phase 2 is still ending, so the window came out empty. The start is now the rising edge of
  the phase-2 clock inside the saved cycle, and a run with other than one such edge stops.
- **Cells twice in the model's decks.** The block decks `.include` the schematics of bias,
  clkgen, trimdac and the rest, and the command bench also includes signoff's netlist of the
  same cells. ngspice kept the first definitions, those of the netlist, and warned. The bench
  now drops a deck's `.include` of any cell that the netlist defines.
- **Trim search one cycle short.** The trim bench released reset in the same time step as a
  falling edge, so whether the logic counted that edge depended on event order, and once the
  testbench read its ports 1 ns after each edge the search took 57,791 cycles. Reset is now
  released with a rising edge.
- **Four-term window too leaky.** A 4-term Blackman-Harris window (side lobes at -92 dB) read
  84.5 dB on a test record of second-order shaped noise whose SNDR is 93.4 dB, because its side
  lobes carried the strong noise above the band into the band. The 7-term window (-180 dB) reads
  93.45 dB.
- **Warm slow corner in the flow.** The first flow used the ss, 100 C, 1.60 V Liberty as its slow
  corner. At 1.6 V the sky130hd cells are slower cold (18.00 ns of setup slack at -40 C against
  18.54 ns at 100 C on the same layout), so the slow corner is now ss, -40 C, 1.60 V.
- **Hold buffers from the setup margin.** One clock uncertainty of 0.25 ns for setup and hold made
  the flow insert 43 hold buffers between falling-edge registers. A hold uncertainty of 0.1 ns
  left none, with 0.154 ns of hold slack at the fast corner.
- **`$isunknown` on a concatenation.** In Icarus 13.0 `$isunknown({trim, short, done})` returned 1
  for known bits, and the first reset test counted 3,322,866 unknown outputs. Each output is now
  tested on its own.
- **Synchronous reset hidden at time zero.** The calibration bench's clock started as X, and its
  first edge at time zero reset a synchronous-reset variant of the logic, so the reset test read
  no unknown output for it. The clock now starts low and reset is asserted after time zero, and
  that variant gives 4 unknown outputs.
- **Rounding ties at a quarter step.** One 8,192-cycle count errs by up to about one count,
  from the integrators' states at the window ends, so the 1.7-count gap between the two rounding
  candidates a quarter step from a half-step point can close to a tie. In 29 searches at
  -0.375 mV with the ideal table, 2 tied and kept code 32 (0.375 mV left) instead of 33. The
  residue stays within half a step plus the counting resolution, so the logic is kept, and the
  bench accepts either code only where the counts tie.
- **Step fit across an overshoot.** With the choppers and the larger tail current, the step run
  of the schematic int1 at tt overshoots by 3% and then settles, so the three points from 8% to
  1% of the step straddled the overshoot and the fitted ratio came out negative. The fit now
  starts after the last extremum of the error, where the tail decays monotonically, and spans
  the same factor of 8.
- **Block runs dropped int1's network.** Once `circuits/int1.spice` held `int1_network` beside
  int1, the model and trim benches lost the network, because `run_deck` dropped every included
  file named after a cell that signoff's netlist brings. It now removes only those cells'
  definitions from such a file.
- **Sampled-noise deck with an unboosted switch.** At a DC operating point a bootstrapped
  switch's boost capacitor holds no charge, so the held-on switch's gate sat near VDD (1.77 V at
  tt) and its resistance was too high. The noise deck holds VDD across the boost capacitors, as
  the off phase leaves them. The integrated variance moved from 62.7 uV to 62.1 uV a sample.
- **Trim divider counted twice.** In phase 1 one sensing source carried both top plates'
  current, and the trim divider, which feeds both alike, made 16% of the summed variance,
  though it largely cancels in the difference. The deck subtracts the divider's share in
  phase 1; phase 2 is sensed differentially and keeps it (0.4%).
- **Trim weight of one mismatch sample off by 0.05 LSB.** With the trim benches on
  `int1_network`, sample 1 of `trim_weights` at tt read bit 1 at 1.032 mV with 0.5 ns steps and
  1.005 mV with 0.1 ns steps. Sample 2, and sample 1 before the change, agree within 0.004 fC.
  The error is far below the half step that the search leaves, so the deck keeps 0.5 ns, and
  its comment says so.

## Choppers and power-down

- **Choppers cost 8% of crossover.** The input chopper's capacitance on the summing nodes and
  the folding chopper's resistance in the folding pole took ota1's phase-2 crossover at ss_cold
  from 19.05 MHz to 17.54 MHz (`int1_loop`, schematic). The tail now carries 112 uA instead of
  96 uA and each folding source 92 uA instead of 84 uA, which gives 20.2 MHz. ota1 draws
  about 184 uA.
- **Inverted loop read as stable.** With the folding chopper's cross-over pair on the wrong
  phase, ota1 inverts in one chopper state, and `int1_loop` read 250 degrees of margin and
  passed it. The bench now checks the loop's sign at 1 kHz and stops with an error.
- **Chopped offset bench read the start-up.** With CHOP high, int1 loses about 1e-3 of its
  output at every toggle, and the first `int1_chop_offset` read -129 uV on the matched circuit
  with no input (-88 uV with a two-window fit of that leak). With CHOP low the same deck read
  +101 uV, so the error was not the choppers': its first window began at cycle 8, while the
  common-mode loops were still settling from the supply ramp, and the drift over pairs of
  cycles fell from -39 uV to -30 uV until about cycle 36. The bench now waits 40 cycles and fits
  each class of chopper state and D against the output level, which removes the leak and any
  gain difference between the states. The matched circuit then reads -13.0 uV, and +0.42 uV with
  the input-short switch taken out, so the residual is that switch's (schematic, tt).
- **Chopped offset of mismatch samples over the aim (open).** The first two mismatch samples of
  `int1_chop_offset` (seeds 1 and 2, ota1, bias and the switches drawn, schematic, tt) read
  321 uV and 246 uV in chop mode against the project's 50 uV. In sample 1 the states read
  +2.71 mV and -2.07 mV, +402 uV of the residual comes from phase 1, which holds the toggles,
  and the two toggle directions leave a net 1.6 fC a chopper period in Ci1. The likely source is
  the charge mismatch of the input chopper's four 60 um switches. No fix is tried yet; the item
  stands in `signoff/pending` (chop_offset).
- **Bias input switch dropped 0.33 V.** The power-down switch in series with IBIAS was first a
  standard NMOS. At ss_cold the input diode sits near 0.76 V, so that NMOS was barely on with
  its body effect and the pin had to rise to 1.09 V before the PMOS of the pair took over. A
  low-threshold NMOS cuts the drop to 18 mV at ss_cold and 4 mV at tt, with no change to the
  power-down current.
- **Offset bench stopped on a true operating point.** In CI on commit b2faade, `int1_offset`
  stopped for mismatch sample 15 at ff_hot, whose output common mode sat 22.2 mV off VCM, over
  the bench's 20 mV guard against a false DC point. With the larger tail and source currents and
  the choppers' switches, mismatch moves the output common mode that far in a true operating
  point; a false point sits near a rail. The guard of `int1_offset` and the same guard of
  `ota1_noise`, which the trim bench runs on each sample, now stop at 50 mV, and all 20 samples
  at ff_hot read within -0.54 mV to +0.68 mV (`signoff sim ... int1_offset --corner ff_hot`).
- **Chopper toggles skipped in the settling run.** In the crossings run, `int1_settle` at
  ff_hot_low (ff, 1.62 V, 85 C) read 0.63% with CHOP high, because the reference copy had
  skipped a toggle before its negative step and met it in the other chopper state. Both copies
  also skipped toggles elsewhere, at ss_hot too. The saved time points showed ngspice taking
  one step of about 0.5 ns across the edges of P2, n1 and tk at the default reltol of 1e-3, and
  the toggle flip-flop's master latch landing in the other state within that step. At reltol
  1e-4 no toggle is skipped, so `int1_settle` now runs at 1e-4 and stops with an error when its
  two copies meet a step in opposite chopper states. The same runs showed a small real margin:
  the slave's new state reached the master's input 30 ps to 80 ps after tk passed 90% of the
  supply (`clkgen_check` at ff_hot_low). The master now takes that state through two inverters
  of 1 um long devices, and `clkgen_check` prints the margin as `toggle_hold_ns` (0.57 ns at
  ff_hot, 0.70 ns at tt, 0.78 ns at ff_hot_low), held at 0.3 ns or more by the row
  `toggle_hold`. One skipped toggle had put the negative step of the ss_hot run in the other
  chopper state, where it read 0.124%. With CHOP raised a cycle later, so that the negative step
  falls in that state at reltol 1e-4, it reads 0.0003% (ngspice on the ss_hot deck of the
  crossings run), so neither chopper state settles slowly.
- **Planted chopper fault not counted as caught.** `int1_loop` stopped with an error on an
  inverted loop, so under the chopper fault `pm_ota1` had no value, and signoff counts a fault as
  caught only when a row's value goes from pass to fail. An inverted loop is positive feedback,
  so its margin is now printed 360 degrees down: the fault reads -112.6 degrees at tt, and the
  circuit as built still reads 67.4 and 78.1 degrees.

## Chopper period, calibration across CHOP and run time

- **Chopper counter miscounted at a loose truncation tolerance.** `dsm_dc` ran with a truncation
  error tolerance of 28 times the usual with the same figures at three corners (CHOP low, the
  counter held in reset). In `dsm_pd_chop` at tt the same setting let the counter gain 16 counts
  once, so C1 toggled 16 cycles early at cycle 128 after PD fell and stood in the wrong state in
  80 of the 192 judged cycles. The new guard on C1 in `dsm_pd_chop` stopped the run. With the
  usual tolerance the toggles came at cycles 32, 64 and 96 after PD fell (ngspice on the same
  deck, 140 cycles). `dsm_pd_chop` keeps the usual tolerance and the guard.
- **Mismatch draws follow netlist order.** The check that the chopped offset halves with a
  toggle every second cycle compared the old clkgen with the counter tapped after its first
  stage. The counter's devices sit ahead of int1 in the netlist, so for the same seed every
  device of int1 and ota1 drew another value (the input pair's threshold shift of sample 1 read
  +47.8 uV with the old clkgen and -297.7 uV with the counter). The two readings (321 uV and
  246 uV every cycle, -121 uV and -380 uV every second cycle) are of different circuits. A
  comparison must hold one netlist, and a bench-only kit device must come after the blocks.
- **A period-independent chopped offset (open).** The fit of the every-second-cycle runs
  separates the cycles that hold a toggle from those that do not. The part that the period does
  not set reads -50.5 uV and -16.1 uV in samples 1 and 2 (schematic, tt), so it is not toggle
  charge, and sample 1 sits at the project's 50 uV by it alone. Its source is not found. The
  likely candidates are the charge mismatch of the switches outside the choppers (the top-plate,
  input and short switches). `int1_toggle_charge` does not see it.
- **Toggle loss biased the single-pair reading.** The first `int1_toggle_charge` let the toggles
  start with int1's output 95 mV from zero, and the 1e-3 loss at each toggle then added about
  1.6 fC to the pair. The bench now reads int1's output four cycles before each toggle and sets
  the input for one cycle, so each toggle starts within 0.6 mV of zero.
- **A fast clock does not shorten the counter's wait much.** clkgen's edges cost about 480 time
  points a cycle at reltol 1e-4 whatever the clock period, so the toggle-charge run takes 5.6 to
  8 minutes at tt, not the 2 minutes aimed at. ngspice's `option` between `stop` and `resume`
  does not change reltol, and `snsave` does not resume, so the tolerance cannot be tightened
  only around the toggles.
- **Known charge read 5.6% low.** The known charge is referred to the input through a copy of
  the kit capacitor, which lacks the extraction's 117 fF of wiring across Cs1's plates. The
  judged residual does not depend on that copy.
- **The calibration kept a code across a change of CHOP.** The search had no CHOP input, so a
  code found with CHOP low stayed once CHOP rose. In the `chop_done` case of `cal_sim`, code 26
  kept in chop mode left -4.02 mV against -0.02 mV for the code 34 that a new search finds. cal
  now takes CHOP through a synchronizer and searches again on every change.
- **The model chopped at fs/2.** It flipped the sign of ota1's offset and flicker at every
  sample and had no toggle loss. It now flips every 32 cycles from the first toggle and takes
  the toggle loss at each flip.
- **Chopping seemed to cost SNDR at ff_hot.** CI read 81.34 dB chopped against 81.60 dB plain.
  Over 12 seeds of the old model at ff_hot chopping gained 0.42 dB, and one record's SNDR spreads
  by 0.33 dB (CHOP low) and 0.48 dB (CHOP high) at one sigma, so CI's pair was one chopped record
  0.5 dB below its mean. The model bench now takes each mode's SNDR as the mean noise power of
  four records. Taking out 6.7 uV of flicker should add about 0.63 dB once the quantization
  noise is counted, not the 1 dB that was estimated without it.
- **trim_weights spent its time in clkgen.** With the counter, clkgen holds 318 transistors and
  carried most of the devices of `trim_weights`, which the trim bench runs for each of its 60
  samples. The deck now drives the six phases that the array and int1's network see from bench
  sources with clkgen's order and margins. Without mismatch every weight agrees with clkgen's
  phases within 0.0003 mV and code 32 within 0.0001 mV (tt), and a run takes 16 s against 34 s
  with the clkgen of before the counter, the two side by side.
- **clkgen_check too slow for four toggles.** A step limit of 0.1 ns over 131 periods ran for
  more than 10 minutes, and a 1 ns limit moved a phase non-overlap by 0.7 ns (ff_hot). The bench
  now measures the phase edges in a short run at 0.1 ns and counts the toggles in a second run of
  52 us at a 10 ns limit. Against 1 ns no figure moved by more than 30 ps at tt, and a corner
  takes 2.5 minutes instead of 5.
- **One copy could not give the old sampled error.** Read alone, the reference copy of the old
  two-copy settling bench gave the same `err_pct` within 0.00004% at ss_cold, but not the error
  of int2's sample at the end of the phase 1 after the step (0.0001% to 0.0037% against 0.0057%
  to 0.023%), because the residual left at the end of phase 2 is not recovered in that phase.
  The benches now read int2's sample at the end of the toggle's own phase 1 and hold that phase,
  which one copy reads exactly.
- **Chop preset beyond the swing limit.** The first chop-mode settling bench left int1 at
  +0.845 V before its negative step, because the trim array at code 63 (15.5 mV at the input)
  walks int1 up by about 4 mV a cycle while D and DB take turns over the 32 cycles to the first
  toggle. The bench now alternates for 24 cycles and presets for 7, which leaves +0.727 V.
