Design review
=============

The architecture was reviewed before any circuit was drawn, and again later by reading the plan
and the specification. Each finding below is a case that failed the plan, with its fix and the
bench or run that covers it. A run that does not exist yet is marked as coming later, and its
part stands in ``signoff/pending``.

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
     - The trim voltage is 109 mV from an 11-segment divider (``benches/trimdac_check.sp``
       reads 0.508 mV a step at tt). The trim bench, ``cal_sim`` and ``offset_trimmed`` come
       with the model and the calibration logic.
   * - DR6
     - serious
     - A 5 uV flicker line needs input devices large enough to break the 180 ns settling
       window.
     - Flicker line of 8 uV with about 250 um2 a device, 2.0 pF summing-node budget.
     - The model takes ota1's ``.noise`` at each corner (coming later). ``sndr`` at every corner.
   * - DR7
     - serious
     - The output kicks the wrong way at the start of phase 2, so ota1 travels 0.52 V, and a
       59 degree cell settles in 182 ns to 199 ns.
     - Design for 18 MHz and 65 degrees with the slew budget over 0.52 V.
     - ``int1_settle`` presets int1 to -0.71 V and +0.81 V and applies the largest steps,
       +0.28 V and -0.27 V. It reads 0.0019% at ss_cold on the schematic. The extracted run
       comes with the layout.
   * - DR8
     - minor
     - The settling bench without the trim array is about 15% too fast.
     - The settling bench holds trimdac at code 63.
     - ``int1_settle`` holds trimdac at code 63.
   * - DR9
     - minor
     - With a2 = 0.5 int2 passes its swing at -1 dBFS, and above 0.8 FS DC it runs away.
     - a2 = 0.25, b2 = 0.125, largest specified input 0.8 FS.
     - A model sweep of DC input to full scale (coming later with the model).
   * - DR10
     - minor
     - Trim top plates on the summing nodes give back in phase 1 the charge of phase 2.
     - Trim top plates on Cs1's top plates. The kT/C of the array is in the noise budget.
     - ``benches/trimdac_check.sp`` reads -16.27 mV at code 0 and +15.71 mV at code 63 at tt.
       The trim bench of the model comes later.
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
     - ``signoff/int1.toml`` (coming with the layout). Pending key ``int1_layout``.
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
