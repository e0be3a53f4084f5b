Design review
=============

The architecture was reviewed before any circuit was drawn, and again later by reading the plan
and the specification. Each finding below is a case that failed the plan, with its fix and the
bench or run that covers it. "CI" is the run named in the README's results.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - serious
     - A NAND latch on the dual strong-arm outputs gives D = DB = 1 in reset, which is phase 2,
       so VREFP shorts to VREFN on every bottom plate.
     - NOR latch after the comparator. clkgen gates the reference switches with phase 2, D and
       not DB, so an invalid state closes no switch.
     - ``quant_delay`` stops with an error when D and DB are both high (its error path was
       tried with a forced threshold). ``dsm_dc`` at every corner.
   * - DR2
     - serious
     - A 1.8 V transmission gate passing 0.9 V does not conduct at ss_cold.
     - Summing nodes at VCMI = VREFP with PMOS switches, bootstrapped switches for the input,
       int2's sampling and the plate shorts.
     - ``make switches`` records every switch kind at ss_cold, tt and ff_hot in
       ``doc/switches.md``. Every kind conducts at ss_cold, and the plain transmission gate
       reads 414 kohm there. ``dsm_dc`` at ss_cold.
   * - DR3
     - serious
     - One OTA for both integrators reaches about 24 degrees in int2's hold phase.
     - Separate ota1 and ota2, ota2 at about a third of the current. Both phase networks are
       tested.
     - ``int1_loop`` and ``int2_loop`` print both margins once for each phase. ota2 has
       68.8 degrees at worst (ff_hot, phase 1) in ``signoff run signoff/dsm.toml``.
   * - DR4
     - serious
     - In an AC deck the summing nodes and CMO see only capacitors, so the DC point is
       arbitrary and a margin read at a rail looks good.
     - Bench-only inductors hold the DC point and the bench checks it.
     - ``int1_loop`` and ``int2_loop`` stop with an error beyond 20 mV of 0.9 V at the outputs
       or 1.2 V at the summing nodes. The check stopped a run twice while the benches were
       written (see the failure notes).
   * - DR5
     - serious
     - A 125 mV trim voltage gives 0.58 mV to 0.62 mV steps, and a keep-or-clear search leaves up
       to one step, 1.15 mV at ff_hot.
     - Trim voltage of about 108 mV, a seventh count that rounds the search, and OTA offset
       within 10 mV at 3 sigma.
     - The trim voltage is 109 mV from an 11-segment divider. ``trim_array`` reads steps of
       0.504 mV, 0.543 mV and 0.466 mV at tt, ss_cold and ff_hot. ``cal_sim`` searches the
       range ends, beyond them and a quarter step either side of half-step points (0 failures
       in CI), and ``offset_trimmed`` leaves -0.34 mV to 0.29 mV over 20 samples at each of
       the three corners (CI).
   * - DR6
     - serious
     - A 5 uV flicker line needs input devices large enough to break the 180 ns settling
       window.
     - Flicker line of 8 uV with about 250 um2 a device, 2.0 pF summing-node budget.
     - The ``model`` bench runs ota1's ``.noise`` deck at each corner and takes its thermal and
       flicker figures. ``sndr`` reads 80.72 dB, 81.10 dB and 80.07 dB at tt, ss_cold and
       ff_hot (CI).
   * - DR7
     - serious
     - The output kicks the wrong way at the start of phase 2, so ota1 travels 0.52 V, and a
       59 degree cell settles in 182 ns to 199 ns.
     - Design for 18 MHz and 65 degrees with the slew budget over 0.52 V.
     - ``int1_settle`` presets int1 to -0.71 V and +0.81 V and applies the largest steps,
       +0.28 V and -0.27 V. It reads 0.0019% at ss_cold on the schematic and 0.078% and 0.030%
       on the extracted int1 (CI, ``signoff/int1.toml``).
   * - DR8
     - minor
     - The settling bench without the trim array is about 15% too fast.
     - The settling bench holds trimdac at code 63.
     - ``int1_settle`` holds trimdac at code 63.
   * - DR9
     - minor
     - With a2 = 0.5 int2 passes its swing at -1 dBFS, and above 0.8 FS DC it runs away.
     - a2 = 0.25, b2 = 0.125, largest specified input 0.8 FS.
     - ``make model-sweep`` runs the model from -1.0 to +1.0 of full scale at the three corners
       (``doc/model_sweep.md``). int2 stays below 0.7 V differential up to 0.9 of full scale
       and reaches that limit at 0.95.
   * - DR10
     - minor
     - Trim top plates on the summing nodes give back in phase 1 the charge of phase 2.
     - Trim top plates on Cs1's top plates. The kT/C of the array is in the noise budget.
     - ``trim_array`` reads -16.14 mV at code 0 and +15.63 mV at code 63 at tt (CI). The model
       adds the array's kT/C to Cs1's sampled noise (see M1).
   * - DR11
     - serious
     - Cs2's bottom plates returning to VREFN push common-mode charge into int2 and lift its
       summing nodes about 0.3 V.
     - Every bottom-plate pair returns to levels whose mean is 0.9 V. int2 has Cs2a (shorted)
       and Cs2b (reference).
     - ``dsm_dc`` prints the summing-node and output common modes at every corner. The
       summing nodes sit within 5 mV of 1.2 V at all three corners.
   * - R2.1
     - serious
     - The settling row is judged in the schematic configuration. A schematic int1 at 0.06%
       passes even if extracted wiring makes it 0.2%.
     - int1 gets its own configuration of kind analog with ``int1_settle`` on the extracted
       netlist at ss_cold and the 0.1% limit. Until it passes, the drawn int1 and its
       extracted run stand in the pending list.
     - ``signoff/int1.toml`` of kind analog runs ``int1_settle`` on the extracted int1 at
       ss_cold, with DRC and LVS.
   * - S1
     - serious
     - Found in the first ``dsm_dc`` at tt. Cs2a's bottom plates, shorted together by a
       bootstrapped switch, float in phase 2. The switch draws about 40 fC from its input each
       time it closes, and int2's summing nodes settled at 1.14 V instead of 1.2 V.
     - Each Cs2a plate returns to VCM through its own bootstrapped switch. The phase 2 levels
       still average 0.9 V, and the coefficients are unchanged.
     - ``dsm_dc`` prints ``sum2_cm_v`` at every corner (1.198 V at tt). int1's plate short
       while SHORT draws the same charge, but its plates are driven in phase 2, so only a
       common-mode step of at most about 10 mV (estimated, not simulated) reaches int1's summing nodes
       during the offset search. The calibration runs will measure it.
   * - DR12
     - serious
     - Kit devices written with ``m=N`` drew the mismatch of one finger, because ngspice's ``m``
       leaves ``mult`` at 1. ota1's offset sigma read 11.4 mV at its input (worst 22 mV).
     - Every kit device with ``m=N`` carries ``mult=N`` (``scripts/ota.py``, bias, int1's
       capacitor units).
     - A 20-seed ota1 offset run at three corners before and after (failure notes: 11.4 mV,
       then 2.2 mV on the first-cut sizes, 0.29 mV resized). ``int1_offset`` with 20 samples at
       each corner, row ``int1_offset_range``.
   * - DR13
     - serious
     - ota1's CMFB sinks gave most of its flicker noise, 30.7 uV at the modulator input at tt
       against 8 uV budgeted.
     - Long, large sinks and sources with a low gm per current, the CMFB steering 8 of 18 sink
       units, the input pair at 512 um2 a device.
     - ``ota1_noise`` at every corner, row ``ota1_flicker`` at 8 uV (6.3 uV to 6.7 uV). The
       ``model`` bench takes the same figures into ``sndr``.
   * - DR14
     - serious
     - The folding sources had 2.15 times the input pair's gm, so ota1's thermal noise was about
       four times the pair's.
     - Sources at 0.68 times and sinks at 0.18 times the pair's gm. A 1.15 pF load across the
       outputs holds the noise bandwidth near 35 MHz.
     - ``ota1_noise`` at every corner, row ``ota1_thermal`` at 8 uV (5.5 uV to 6.8 uV). The
       ``model`` bench takes the same figures into ``sndr``.
   * - DR15
     - minor
     - ``int1_loop`` carried the trim array as one capacitor to VREFP.
     - The bench holds the real ``trimdac`` at code 32 with the phase's control levels.
     - ``int1_loop`` at every corner. On the first-cut ota1 the phase 2 margin rose by 0.6 to
       2.1 degrees, so the lumped capacitor had understated it.
   * - DR16
     - minor
     - ``trimdac_check`` went on after a failed phase-edge measure.
     - Replaced by ``trim_array``, which uses no ``meas`` and stops with an error when a window
       edge lies past the run or inside phase 2, or when Cs1 reads outside 1.5 pF to 2.5 pF.
     - ``trim_array`` at every corner. The error path was tried on a copy cut to 2 us.
   * - DR17
     - minor
     - ``bootsw_stress`` allowed 2.08 V, and XMU read 2.04 V at ff_hot.
     - With the first boost cap the stress was written down: up to 2.045 V on XMU, XMP, XMT and
       XMK while the switch opens, because CN undershoots ground by about 90 mV, for 1 ns in all
       over four cycles at 1.98 V and 85 C. The 1.6 pF boost cap that the drawn int1 needs (L3)
       raises it to 2.11 V on XMS and 2.10 V on XMU, 3.2 ns in all over four cycles at ff_hot,
       over the bench's 2.08 V. Open in ``signoff/pending`` (key ``bootsw_stress``).
     - ``bootsw_stress`` prints ``over_ns``, the longest time any device spends above 1.99 V.
   * - DR18
     - serious
     - The dual strong-arm decided 1 mV in 1.13 ns and 10 uV in 2.96 ns at ss_cold, against 0.88 ns
       and 1.49 ns for a plain strong-arm of the same input pair and tail.
     - Low-threshold devices in the second latch (PMOS input and cross-coupled pairs, NMOS pair of
       1.5 um) and in the first latch, smaller reset holders and a wider NOR latch.
     - ``quant_compare`` at ss_cold, rows ``quant_vs_plain_1mv`` and ``quant_vs_plain_10uv``
       (lead of 0.058 ns and 0.230 ns). At tt and ff_hot the dual strong-arm is still 37 ps to
       55 ps behind, which no row judges. ``quant_delay`` and ``quant_offset`` at every corner.
   * - DR19
     - serious
     - At the default reltol the quantizer decided against int2's output in 46 of 192 judged
       cycles of ``dsm_dc`` at tt, while the ones density read right.
     - ``dsm_dc`` and ``dsm_overload`` run at ``reltol=1e-4``, which costs 1.9 times the run time.
       The settling and trim benches force D and read no decision, so they keep the default.
     - ``dsm_dc`` prints ``against_int2``, the cycles whose decision went against int2 beyond
       12 mV (about three quantizer offset sigmas), held at zero at every corner by the row
       ``decisions``.
   * - L0
     - serious
     - Found in the first extracted ``int1_settle`` (0.376% at ss_cold). Long devices drawn with
       fewer, wider fingers pass LVS on total width, but their narrow-width effects differ from
       bias's units, and ota1's outputs sat 0.25 V low.
     - Every finger is one schematic unit.
     - ``int1_settle`` on the extracted int1 at ss_cold. ``dsm_dc`` at every corner with the
       extracted int1.
   * - L3
     - serious
     - Found in CI with the drawn int1: at ss_cold the ones density read 0.901 for +300 mV. The
       drawn wiring loads each bootstrapped switch's boost plate and gate with about 190 fF against
       a 213 fF boost cap, so the input switches barely conduct at 1.62 V.
     - Boost cap of 1.6 pF in bootsw. Shorter bootsw nets in the layout would also serve; the
       layout keeps its spines.
     - ``dsm_dc`` at ss_cold and ``int1_settle`` on the extracted int1 in CI.
   * - L1
     - serious
     - Found while drawing int1. Shorted dummy capacitors left floating gave the extracted
       ``int1_settle`` a singular matrix.
     - The dummy ring is one met3 plate tied to VSS.
     - ``int1_settle`` on the extracted int1 at ss_cold.
   * - L2
     - minor
     - Found while drawing int1. The estimated wire capacitors of ota1 and bootsw sat inside their
       subcircuits, which LVS refuses in a drawn block.
     - ota1 and bootsw hold devices only. int2 and the benches that hold them as schematics
       (``int1_loop``, ``ota1_noise``, ``int1_offset``, ``bootsw_stress``) add the same estimates
       from outside.
     - LVS of int1. ``int2_loop``, ``dsm_dc``.

   * - C1
     - serious
     - Found while writing the calibration logic. DR5's seventh count at the found code plus one
       has nothing to compare with when the search kept no bit, because code 0 is never
       counted. An offset just inside the bottom of the range would end one step high.
     - When no bit was kept, the seventh count is made at code 0 and compared with code 1's
       count from the sixth step.
     - ``cal_sim``: the quarter-step pair about the 0/1 point and the offset beyond code 0, with
       the ideal table and with unequal bit weights.
   * - C2
     - minor
     - Found in ``cal_sim``. One 8,192-cycle count errs by about one count, so a quarter step
       from a half-step point the two rounding counts can tie, and 2 of 29 searches at
       -0.375 mV kept the farther code (0.375 mV left).
     - Kept: the residue stays within half a step plus the counting resolution of 0.146 mV.
     - ``cal_sim`` checks that each search follows its own counts and accepts either code only
       on a tie. ``offset_trimmed`` at three corners with 20 samples each.
   * - M1
     - minor
     - Found while writing the model. The sampled-noise line of the budget, 8kT/(Cs1 OSR),
       leaves out the trim array, whose top plates share Cs1's and whose charge noise adds
       Ctrim/Cs1 (about 28% at tt) to that line's power.
     - The model adds the array's charge to Cs1's sampled noise.
     - The ``model`` bench prints ``ktc_uv`` at every corner and takes it into ``sndr``.
   * - C3
     - minor
     - Found while routing the calibration logic. TRIM and SHORT change on the falling edge of
       CLK and settle 2.5 ns to 3 ns after it at the slow Liberty corner, about the clock
       generator's non-overlap, so the first phase 2 after a code change can take part of the
       old code.
     - Kept: each step waits 64 cycles before it counts, and the code never changes within a
       count.
     - ``cal_sim`` checks that every counted edge sees the step's trial code. No analog run
       covers the mixed phase.
   * - DR20
     - serious
     - The choppers take int1's last settling margin: an input chopper of about 0.9 kohm ahead
       of the pair's gate and folding switches in the path of 84 uA while slewing.
     - Input chopper of 2 x 30 um low-threshold PMOS (about 130 ohm at ss_cold), folding
       switches of 2 x 20 um (about 160 ohm), sink switches of 2 x 4 um NMOS (about 190 ohm).
       The tail rose to 112 uA and each folding source to 92 uA to win back the 8% of
       crossover that the choppers cost. int1 redrawn compact (DR25).
     - ``int1_settle`` prints both step signs in both chopper states, judged by ``settle`` at
       ss_cold and by the project's ``settle_goal`` (0.05%) at every corner. ``int1_loop``
       prints both phases in both chopper states. The crossings are not run again yet
       (``signoff/pending``, crossings).
   * - DR21
     - serious
     - A chopped-offset bench cannot resolve 50 uV at the loop benches' tolerance.
     - ``int1_chop_offset`` fits int1's output change over 46 cycles at reltol 1e-6 and chgtol
       1e-16, after 40 cycles of start-up, against the output level in each class of chopper
       state and D, which removes the toggle leak and any gain difference between the states.
       Known inputs of +-25 uV and +-50 uV read within 0.1 uV (schematic, tt); the matched
       circuit reads -13.0 uV, set by the input-short switch.
     - The rows ``chop_offset`` and ``chop_resolution`` in ``benches/chop_offset.toml``
       (``make chop-offset``), outside CI because a run takes 22 to 43 minutes; not run in
       full, in ``signoff/pending`` (chop_offset).
   * - DR22
     - serious
     - cal and sinc3 had no PD input, so a power-down during a search ends with a wrong code.
     - cal takes PD through a two-flop synchronizer, starts its search again if PD rises
       before done and keeps its code after done. sinc3 is the next stage's work.
     - ``cal_sim`` cases ``pd_midway``, ``pd_rounding`` and ``pd_after_done``; ``cal_flow`` on
       the changed logic.
   * - DR23
     - serious
     - The power-down budget held only because the bias current was not counted.
     - PD opens the IBIAS pin and clamps the bias lines. Every bench that holds bias feeds IBIAS
       from a PMOS mirror on the measured supply (``benches/ibias_mirror.inc``), whose
       reference leg sits on a bench-only copy of the supply.
     - ``dsm_pd_chop`` prints ``idd_pd_ua`` at every corner, judged at tt by ``idd_pd``.
       ``dsm_dc``'s ``idd`` as before.
   * - DR24
     - serious
     - CI grows past its aim with a second whole-circuit run a corner.
     - Measured, ``dsm_dc`` at tt on the old int1 layout, one run each with the machine loaded:
       48.9 minutes as Magic extracts it (466 device instances in int1), 19.6 minutes with the
       parallel fingers of each device joined into one instance (85), and 14.4 minutes with
       that and a 10 ns step limit. All three read ones 0.750, against_int2 0 and
       262.26 uA to 262.29 uA. The benches now simulate the joined extraction
       (``scripts/merge_fingers.py``, matched by signoff against the schematic) with the
       10 ns limit, and ``dsm_pd_chop`` is one run a corner for both modes. On the circuit with
       the choppers and the power-down the same settings gave 29.8 minutes for ``dsm_dc`` and
       43.1 minutes for ``dsm_pd_chop`` at tt. ``rusage`` over the first 8 us showed the same
       time points as before and each one about 1.4 times dearer, most of them at the phase
       edges. KLU in place of the default sparse solver took a third off each point with the
       same figures to the last printed digit (ones 0.744792, against_int2 0, idd 275.544 uA
       and 275.545 uA at tt), and the whole-circuit, settling and step benches now set it:
       ``dsm_dc`` at ss_cold took 14.7 minutes and ``dsm_pd_chop`` at tt 18.1 minutes on a
       shared machine. The device bypass would take a further sixth but moved one decision,
       so it is not used.
     - CI time and its longest run, recorded in the README.
   * - DR25
     - serious
     - The drawn int1 was 0.29 mm2 with about 340 fF of wiring on each summing node, and its
       settling error grew from 0.005% to 0.078% at ss_cold.
     - ``layout/int1.py`` draws int1 compact with its choppers: 232.4 um x 339.6 um
       (78,913 um2), 136 fF and 138 fF of wiring on the summing nodes besides their coupling
       to their own outputs.
     - The project's rows ``area`` and ``settle_goal`` in ``signoff/int1.toml``. The misses
       first read at tt and ff_hot (0.19% and 1.51%) came from the settling bench switching D on
       the CLK edge, a race that the modulator does not have (``doc/failures.md``); with D
       changed in phase 1 the errors read 0.0035% to 0.016% with CHOP low at tt, ss_cold and
       ff_hot.
   * - DR26
     - serious
     - The model's sampled noise is the formula 8kT/Cs1, which counts both phases twice.
     - ``benches/int1_sampled_noise.sp`` runs ``.noise`` on two copies of ``int1_network`` with
       the phases held: phase 1 reads the charge the top plates keep, phase 2 the charge passed
       to Ci1 with the summing nodes held by sources (ota1's own noise stays in its thermal
       line). Each density is integrated to the charge variance at the phase's end and referred
       to the input through Cs1. Each phase gives close to 2kT/Cs1, so about 4kT/Cs1 a sample
       in all: 8.10 uV in band at tt, 6.98 uV at ss_cold and 9.47 uV at ff_hot, against
       12.45, 10.90 and 14.31 uV from the formula. The model's SNDR moved from 80.76, 82.05
       and 80.12 dB to 82.34, 82.41 and 81.60 dB with CHOP low (tt, ss_cold, ff_hot), and from
       81.28, 82.15 and 80.75 dB to 82.47, 82.55 and 81.34 dB with CHOP high.
     - The model bench prints ``sampled_uv``, labelled as a ``.noise`` estimate, at every
       corner (``signoff sim signoff/dsm.toml model``); ``sndr_goal`` and ``sndr_chop_goal``.
   * - DR27
     - serious
     - bootsw put 2.11 V on its devices at ff_hot for 3.2 ns over four cycles.
     - The cause was the release of the cap's bottom plate on CKB. It is now released by an
       inverter on X once G has risen, and the cap is 0.27 pF for the compact wiring.
     - The project's row ``bootsw_over`` (at most 0.5 ns an edge above 1.98 V, every corner),
       0.45 ns at ff_hot and ff_rc_high, on one switch alone; in the whole modulator at 1.98 V
       the bound fails after power-up. ``make switches`` on the current circuit: every switch
       conducts at ss_cold, bootsw at 466 ohm at worst.
   * - DR28
     - minor
     - ``doc/crossings.md`` mixes runs of two layouts.
     - ``make crossings`` run again on the circuit and layout with the choppers, the power-down,
       the compact int1 and the toggle hold fix, with int1_settle at reltol 1e-4. Its report now
       lists only the figures that the benches echo.
     - ``doc/crossings.md``: int1's settling within 0.032% at every crossing in both chopper
       states. The dual strong-arm's trail at four crossings stands in ``signoff/pending``
       (crossings_quant).
   * - DR29
     - serious
     - Benches retype int1's switch and capacitor network, and the copies have drifted.
     - ota1's wire estimates are one file typed out by ``scripts/ota.py``
       (``benches/ota1_wires.inc``), included by every bench that holds ota1 as a schematic.
       int1's switches, Cs1 and Ci1 are ``int1_network`` in ``circuits/int1.spice``, which
       int1 and the benches instantiate with the phases held at levels. The single MIMs and the
       300 ohm stand-ins are gone. At tt, ss_cold and ff_hot the phase margins moved by at most
       0.04 degrees, the three offset samples by at most 0.7 uV and ota1's input noise by at
       most 0.4%.
     - ``int1_loop``, ``int1_offset`` and ``ota1_noise`` at three corners, before and after, each
       with ``signoff sim``; LVS of int1 through the new hierarchy.
   * - DR30
     - minor
     - The results table is typed twice, and its run column says "CI" in every row.
     - ``scripts/results_table.py`` writes the table from a sign-off run's ``spec/values.csv``
       into the README and the datasheet, with the bench and the view of each row.
     - The table in the README, written from the CI run it names.
   * - DR31
     - serious
     - The settling bench switched D on the CLK edge while P2 was still high, so a bottom plate
       moved towards the next cycle's reference before its top plate left the summing node.
       The bench read 1.51% at ff_hot and 0.19% at tt, and the joined and unjoined extractions
       disagreed, because the copies caught different parts of that charge.
     - D and DB change a quarter period into phase 1, after CLKQ, as the quantizer's do in the
       modulator.
     - ``int1_settle`` in ``signoff/int1.toml``: ``settle`` and ``settle_goal`` at tt, ss_cold
       and ff_hot, both chopper states.
   * - DR32
     - serious
     - In chop mode the settling run's copies skipped chopper toggles, because at reltol 1e-3
       ngspice crossed the toggle flip-flop's edges in one step of about 0.5 ns. The
       flip-flop's own hold margin was 30 ps to 80 ps at ff_hot_low.
     - ``int1_settle`` runs at reltol 1e-4 and stops when its copies meet a step in opposite
       chopper states. The master takes the slave's state through two inverters of 1 um long
       devices, a hold margin of 0.57 ns or more.
     - ``clkgen_check`` prints ``toggle_hold_ns``, judged by the project's row ``toggle_hold``
       (0.3 ns or more) at every corner and printed at the crossings; ``int1_settle``'s guard.
   * - DR33
     - serious
     - Chop mode did not take out the offset. The first two mismatch samples read 321 uV and
       246 uV chopped at fs/2, and three further samples on the extracted int1 849, 735 and
       -84 uV, against the project's 50 uV and wider than the unchopped offset. Each pair of
       toggles leaves a net charge in Ci1 (1.6 fC in the first sample), and at a toggle every
       cycle it counts once every two cycles.
     - A chopper period of 64 cycles: five ripple toggle stages in clkgen count the phase 1
       starts and clock the toggle flip-flop, so C1 and C2 swap every 32 cycles, the first
       time at the 32nd phase 1 after CHOP rises or PD falls. CHOP low and PD hold the counter
       and the toggle in reset with C1 high. The check that the residual halves with a toggle
       every second cycle compared different mismatch draws and is not settled, and its fit
       found a part that the period does not set (-50.5 uV and -16.1 uV, schematic, tt).
     - ``clkgen_check`` rows ``chop_half_period``, ``chop_first_toggle``, ``chop_static_low``,
       ``chop_static_pd`` and ``toggle_hold`` at every corner, and the planted fault
       ``clkgen_counter_carry.patch``; ``int1_toggle_charge`` (``chop_residual``, two samples
       at tt in CI; +30.8, +30.7 and +1.05 uV on samples 1 to 3); the guard on C1 in
       ``dsm_pd_chop``. The period-independent part stands in ``signoff/pending``
       (chop_offset).
   * - DR34
     - serious
     - At a 64-cycle period the closed-loop chopped-offset bench is too long for CI, and one
       period holds too few toggles to fit the toggle loss.
     - CI reads the net charge that a pair of toggles leaves in Ci1 with the clock running
       (``int1_toggle_charge``), judged as charge over 64 Cs1, with a known 6.4 fC read in the
       same run (-5.6%, from the kit capacitor copy that refers it to the input). The
       closed-loop bench fits two periods with one charge for each toggle direction and a
       common loss, in ``make chop-offset`` at tt.
     - ``chop_residual`` and ``chop_known_charge`` in CI (tt only, 6 to 8 minutes a run); the
       closed-loop readings of ``make chop-offset`` in the README where they were made.
   * - DR35
     - serious
     - The run-time budget is out of reach with the measures named: 263 core-minutes and
       2,012 s in a fresh-clone CI, with the whole-circuit runs at 17 to 19 minutes each.
     - Each configuration runs with its share of the cores (``make signoff``), so that together
       they fill the machine and no more. The chop-mode whole-circuit run has a configuration
       of its own (``signoff/modes.toml``) so that it starts at once. ``int1_settle`` holds one
       copy in each of two benches, one a CHOP state. ``dsm_dc`` runs at a truncation error
       tolerance of 28 times the usual (a third of the iterations, same figures at three
       corners); ``dsm_pd_chop`` does not, because there it let the counter miscount.
       ``trim_weights`` drives the phases from bench sources (less than half the time, same
       weights within 0.0003 mV). The counter made every whole-circuit iteration 32% dearer.
     - The core-minutes, wall time and longest run of the last fresh-clone CI in the README's
       Run time; ``signoff/pending`` (run_time) while the budget is missed.
   * - DR36
     - serious
     - A trim code holds only in the CHOP state in which it was found, and cal had no CHOP
       input.
     - cal takes CHOP through a two-flop synchronizer and searches again from the MSB on every
       change of it, before or after done.
     - ``cal_sim`` cases ``chop_done`` (codes 26, 34 and 26 again), ``chop_midway`` and
       ``chop_from_reset``; with the restart taken out of a copy the bench reports 12
       failures. ``cal_flow`` on the changed logic.
   * - DR37
     - serious
     - sinc3 would mark the words of the search as valid.
     - sinc3 takes cal's done, holds valid low until it rises and then discards three words.
     - Not built yet: the decimator comes with the macro.
   * - DR38
     - minor
     - The flicker corner in the plan held only for a band from 1 Hz.
     - 1.7 kHz from 10 Hz to 10 kHz; at 40 kHz the flicker is about 4% of the thermal floor.
     - The model's chop mode at 64 cycles without toggle loss averages 81.98 dB at ff_hot, the
       level of a run without flicker (12 seeds).
   * - DR39
     - minor
     - The model chopped at fs/2, and its chop-mode SNDR at ff_hot read 0.26 dB below the plain
       one although chopping takes out 6.7 uV of flicker.
     - The model flips ota1's offset and flicker every 32 cycles from the first toggle and
       takes the toggle loss there. The -0.26 dB was one record's spread (0.33 dB and 0.48 dB
       at one sigma), and the 1 dB expected left out the quantization noise (0.63 dB with
       it). The model bench now takes each mode's SNDR as the mean of four records. The 1e-3
       toggle loss costs 0.47 dB in chop mode.
     - The model bench in both modes at three corners (``sndr_goal``, ``sndr_chop_goal``).
   * - DR40
     - minor
     - Figures in the plan were out of date.
     - Taken from the last CI run.
     - The README's results table.
