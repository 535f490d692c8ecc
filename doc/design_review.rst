Design review
=============

The plan was reviewed twice before and during design, by reading and
calculation. The table keeps each failing case that held for the plan, the
fix that was built, and the test or run that covers it. No limit was eased.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - B1
     - serious
     - The whole converter on transistors, logic included, costs minutes of
       CPU a frame, and about 72 frames in one CI run exceed its time.
     - At most four frames in the converter bench, one frame an offset
       sample, faults aimed at short benches, the CPU cost of each bench
       recorded.
     - CPU seconds in the README's results table.
   * - L1
     - serious
     - Both inputs at 1.62 V at ss_cold put the top plates near 0.19 V, far
       below the comparator pair's threshold, so no decision is made.
     - The input common mode is specified within ``vcm`` +- 0.1 V. The rails
       are an absolute maximum only.
     - ``converter`` bench levels at both edges of the window, in both
       ranges (function_typical, function_corners).
   * - O1
     - serious
     - Regular-threshold switches passing 0.84 to 0.96 V at ss_cold sit near
       threshold and leave the MSB unsettled.
     - Low-threshold devices in every gate that passes 0.65 to 1.15 V. A
       target of 20 kOhm from 0.6 to 1.2 V at ss_cold.
     - Own row switch_ron, the ``switch_ron`` sweep at ss_cold: 11.3 kOhm
       worst for the bit switch and 5.1 kOhm for the range selector
       (schematic).
   * - L3
     - serious
     - An illegal state of a twisted-ring sequencer can assert ``smp`` and
       ``conv`` together and tie an input to a reference.
     - A 5-bit frame counter with no illegal state and registered disjoint
       decodes, a one-hot bit pointer loaded every frame, and reference
       gates enabled only while ``conv & !smp``.
     - Logic bench cases from forced illegal states (logic_bench), on the RTL
       and on the gate netlist.
   * - O3, L2
     - moderate
     - A range change at the end of conversion is applied a frame late, and
       nothing tells the range of a code.
     - ``dout_narrow`` is loaded with ``dout``. A change before cycle 30 applies
       to the next frame.
     - Logic bench, range change in every cycle. ``converter`` bench, range
       change between frames, checked against ``dout_narrow``.
   * - L4
     - moderate
     - A kit clock-gate latch starts unknown with ``clk`` low, so the
       comparator clock is unknown in reset.
     - ``clkc = !clk & dec_en`` with ``dec_en`` a reset register.
     - Reset test in Icarus with ``clk`` starting low.
   * - O2
     - moderate
     - Default tolerances allow 0.9 mV on a 0.9 V node and 1 pA of current
       error, against a 100 uV droop limit and a 122 uV half LSB.
     - Simulator options chosen by a tolerance study.
     - The tolerance study in ``doc/tolerance_study.md``.
   * - B4
     - moderate
     - A minimum-size latch pair behind an integrating preamp of gain 11
       gives about 20 mV of converter offset at three sigma.
     - Preamp gain of at least 10 and latch devices of at least 2.75 um^2
       (NMOS) and 7.6 um^2 (PMOS).
     - ``offset`` row (30 samples), the comparator's own offset printed by
       ``comparator_noise``.
   * - B3
     - moderate
     - Budgets at the nominal 19.8 fF unit miss the corners: 16.6 fF at
       ff_hot raises droop and kT/C, 23.5 fF at ss_cold raises the load.
     - Budgets restated at each corner's unit value.
     - ``droop`` row at ff_hot, function_corners at ss_cold.
   * - O4, B2
     - moderate
     - Thirty whole-converter frames for offset, and long converter runs,
       reach the 30-minute limit of one run.
     - One frame an offset sample, at most four frames a converter run,
       ``minutes`` set from the recorded run time.
     - Recorded CPU seconds per bench.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - case
     - severity
     - failing case
     - fix
     - covered by
   * - 1
     - serious
     - With ``narrow`` high from power-up, the first frame after reset
       started before the synchroniser passed the pin, so it converted in
       the wide range. The one-frame offset bench read that frame as narrow
       and showed a quarter of the true offset.
     - Reset leaves the frame counter in cycle 31 and the range synchroniser
       runs through reset, so the first cycle 0 loads the range on the pin.
       The offset measurement refuses a frame converted in the wide range.
     - Logic bench case with ``narrow`` held from reset. The offset bench's
       measurement and its test of a wide frame.
   * - 2
     - serious
     - The droop bench had no input, and at zero differential input both
       sides leak alike, so a leaky top-plate switch passed.
     - The droop bench runs the front end through the real trial sequences
       at +-0.49 V, near both ends of the wide full scale, at both edges of
       the common-mode window, and prints the largest magnitude of the
       differential change. The bottom plates are back on the input at both
       readings, so what changed is charge that leaked.
     - ``droop`` row at ff_hot.
