Design review
=============

The plan was reviewed twice before and during design, by reading and
calculation, and the whole specification was reviewed once more when it was
built. Three statements of the datasheet were later found wrong. Each table
keeps the failing cases that held, the fix that was built, and the test or
run that covers it. No limit was eased.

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

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - serious
     - One frame with the logic on kit cells took 35.5 CPU minutes at tt, so
       function, power and offset never reached CI.
     - The converter and offset benches co-simulate the control: the Yosys
       gate netlist in Icarus through ``d_cosim``, with kit cells on
       transistors at the boundary.
     - ``converter`` and ``offset`` benches in the configuration, CPU per
       run in the README. ``make frame-cells`` runs the offset deck's
       zero-input narrow frame with the logic on kit cells. With the
       extracted comparator before its layout was matched, it gave code 511
       (-0.1221 mV), as the co-simulated deck did on the same netlist (29.8
       against 2.5 CPU minutes, ``signoff sim`` at tt).
   * - R2
     - serious
     - With the control co-simulated, the logic's energy is not simulated,
       so a deck bench cannot give the power row.
     - ``converter`` is a command bench. At tt it adds one frame of the
       logic on kit cells, whose outputs drive the boundary cells' inputs,
       and prints each part of the power.
     - power row at tt, parts printed.
   * - R3
     - moderate
     - The ``[spice]`` options were chosen for the kit flip-flops and cost
       CPU on every bench.
     - The logic deck sets its own options. The tolerance study was redone
       on the co-simulated front end with three sets, and ``[spice]`` now
       holds gear with the default trtol and ``xtrtol`` 7.
     - Tolerance study: droop 11.0 against 10.5 uV ten times tighter, the
       offset deck's code unchanged, CPU of each set.
   * - R4
     - moderate
     - ``clkc = !clk & dec_en`` is glitch-free only by delay, which unit
       delays in Icarus cannot show.
     - The flow times the gate as a clock gate at its slow and fast
       corners. The enable must settle before ``clk`` falls at the gate and
       may change only after ``clk`` rises there. The checks are data checks
       on the gate's pins in the flow's constraints, because OpenSTA infers
       none for a gate whose clock leaves the block (logic flow note,
       clock-gating check).
     - ``flow`` bench, figures ``gating_setup_slack_ns`` and
       ``gating_hold_slack_ns``. Run F2 of the logic flow note (``make
       flow`` at commit 09f81a4), extracted layout of the flow: hold slack
       1.857 ns slow and 0.656 ns fast, setup slack 15256.546 ns slow and
       15258.016 ns fast.
   * - R5
     - moderate
     - ``d_cosim`` only warns when its library fails to load or its ports
       differ, and then holds its outputs at zero.
     - Every co-simulated bench counts its frames, checks when ``smp_top``
       and ``eoc`` move, and fails on the warnings of ``d_cosim`` and the
       shim.
     - Tests of the measurement code with a dead control, a warning in the
       log and a late ``eoc``.
   * - R6
     - serious
     - The CPU table counted benches, not runs.
     - The README's CPU table is written by runs, from a clean-clone
       ``.ci/run``. The logic deck runs at tt only, a mismatch sample of
       the model simulates the two capacitor arrays alone, and a corner run
       of the model takes its droop from one frame.
     - README, CPU table: run C2 took 45.3 minutes of wall time and
       272.7 CPU minutes on 8 cores, 15 minutes over the aim.
   * - R7
     - serious
     - A co-simulated deck that rebuilt the top level by hand would leave
       ``spice/angle_range.spice`` out of CI.
     - The configuration's ``sar_logic`` cell is the co-simulation wrapper,
       typed out by ``scripts/synth_spice.py`` in the kit-cell netlist's
       port order. The decks instantiate ``angle_range`` unchanged.
     - Test of the wrapper's ports against the RTL's.
   * - R8
     - moderate
     - The logic deck printed only energy, and the bench clock drove 47
       clock pins directly.
     - The logic deck checks its frame (``smp``, ``smp_top``, ``conv``,
       ``eoc`` and ``clkc`` at their cycles, ``dout`` equal to the code that
       its comparator pattern spells), integrates one frame after reset, and
       takes ``clk`` through a kit clock buffer. Its logic is the final
       netlist of the OpenROAD flow, with the flow's clock tree and port
       buffers.
     - Tests of that check with a right frame, a wrong code and a late
       ``eoc``. Run F3 of the logic flow note (``converter`` bench at tt on
       the flow's netlist): the frame check passed and the logic took
       56.7 nW.
   * - R9
     - moderate
     - The comparator's noise bench probes inner nets that a layout must
       label.
     - The layout labels every port and ``dip``, ``din``, ``clkd``, ``lp``
       and ``ln`` on metal in its top cell.
     - ``comparator_noise`` on the extracted comparator at every corner, in
       ``signoff/comparator.toml`` and in the converter's configuration.
   * - R10
     - moderate
     - A crossing of passives against transistors cannot become a row.
     - ``make crossings`` runs the block benches at five crossings of
       supply, temperature and passives, with every row met. The crossing
       that ``at`` can hold, ff devices at 1.62 V and 70 C, is a twin row of
       function, droop, comparator noise, top-plate leakage and kickback.
     - The crossings note with its runs (X9 on the extracted comparator),
       and the rows ending in ``_low_supply``.
   * - R11
     - serious
     - Near either end of the range the comparator's common-mode kickback,
       through the unequal impedances of the two DAC sides, decided 0.48 mV
       (wide) and 0.12 mV (narrow) wrongly.
     - The precharge of the integration nodes is released about 100 ns
       after the tail turns on, so the tail's step is over before
       integration. Cascodes hold the pair's drains, and a slower ramp on
       larger integration capacitors with a 16/2 pair halves the overlap
       current. Cause and fix in the failure note on comparator kickback.
     - Own row ``kickback`` at every corner (inputs floating on 20 pF
       through 4 and 8 kOhm, ``clkc`` through a kit ``buf_2``), and
       converter frames at codes 1021 and 2 in both ranges. The converter
       model takes the largest trip shift that remains as a decision error
       against every decision.
   * - R12
     - moderate
     - At ff_hot the front end leaks about 290 nW.
     - The drivers' PMOS have L = 0.5 um, which cut the front end's
       leakage in conversion from 243 nA to 0.62 nA at ff_hot. The converter
       bench prints the front end's power parts at every corner.
     - The ``leakage`` deck (each block in each static state, every
       corner), the ``switch_drive`` deck (gate settling and charge), and
       the converter bench's power parts.
   * - R13
     - moderate
     - With trtol 1 the comparator alone, clocked through a kit ``buf_2``,
       decided small inputs wrongly.
     - ngspice sets trtol to 1 for any deck with XSPICE devices unless
       ``xtrtol`` says otherwise. The logic deck keeps trtol 1 for itself,
       and ``[spice]`` sets the default trtol and ``xtrtol`` 7.
     - Tolerance study: the kickback deck's smallest right decision is the
       same at trtol 1, at the default trtol and ten times tighter, at every
       corner.

Review of the whole specification built
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R14
     - serious
     - The agreement levels sit 0.3 LSB inside a code edge, so a model
       shifted by up to 1.3 LSB changes one code and passes the 1 LSB row.
       A model with its dummies swapped passed.
     - Own rows ``agreement_exact_wide`` and ``agreement_exact_narrow`` judge
       the agreement figures at 0 codes at every corner. The README and the
       model note say that the agreement holds the static transfer, not the
       noise terms.
     - Those rows in CI. ``tests/test_agreement.py`` runs the bench with a
       stand-in model shifted by half an LSB either way, which gives 1 in
       both ranges, against 0 with no shift.
   * - R15
     - serious
     - No test fed the model's parameter reader, so noise read at half, an
       offset in the wrong unit, a halved top plate, a droop of the wrong
       sign or size, and kT/C over the array alone all passed.
     - ``tests/test_model_parameters.py`` gives the reader stand-in block
       figures with known answers and checks every field in SI units, a
       planted droop against the MSB edge, and kT/C over the whole top
       plate.
     - Each slip, planted alone in a scratch copy, failed at least one of
       these tests (converter model note, Tests).
   * - R16
     - moderate
     - The SNDR rows carry no capacitor mismatch.
     - Each mismatch sample also prints SNDR in both ranges with the
       sample's arrays and kT/C. The model note says how mismatch enters
       the binding rows.
     - Own rows ``sndr_wide_mismatch`` (>= 60.5 dB) and
       ``sndr_narrow_mismatch`` (>= 60 dB), mean minus three sigma of 30
       samples at tt: 60.886 and 60.554 dB (model, run M5).
   * - R17
     - moderate
     - The README, the datasheet and the comparator note said that the
       offset samples draw no mismatch in the extracted comparator.
     - Corrected. The extracted comparator keeps each finger as its own
       instance and draws mismatch.
     - Comparator note, run L5: 30 samples of the extracted comparator alone
       at tt, sigma 1.12 mV.
   * - R18
     - moderate
     - The kickback row was judged with the comparator's inputs at 0.9 V
       only, and 1.0 V at ff_hot gave 53.8 uV against 61 uV.
     - Own rows at ff_hot with the inputs at 0.8 and 1.0 V.
     - ``kickback_inputs_0v8`` and ``kickback_inputs_1v0``: 37.1 and
       54.2 uV (extracted, tolerance study, Block decks, run K5).
   * - R19
     - moderate
     - SNDR was modelled at the three corners, not where the comparator is
       noisiest (ff devices, 1.62 V, 70 C).
     - Model rows at ff_hot with vdd = 1.62.
     - ``sndr_wide_low_supply`` and ``sndr_narrow_low_supply``: 60.35 and
       55.84 dB (model, run M6). The decision error is smaller there, so
       ff_hot at 1.98 V stays the lowest narrow point.
   * - R20
     - minor
     - ``dp``, ``dn`` and ``narrow_q`` had no estimated wire load.
     - 15 fF on each bit line and on ``narrow_q`` in the top level.
     - The converter, agreement and offset benches, and the droop decks,
       which copy the top level's loads.
   * - R21
     - moderate
     - The droop, droop-frame and attenuation decks drove the controls
       from ideal sources through 1 kOhm.
     - Each control comes through a kit ``buf_2`` on ``vdd``.
     - The droop rows and the model's droop frame.
   * - R22
     - moderate
     - Both pairs of ``range_select`` conducted at each range change and
       joined the wide and narrow references.
     - Each pair's enable is a NOR of the range and the other pair's last
       driver stage, so a pair turns on only after the other is off.
       Failure note on the range selector pairs.
     - The ``switch_drive`` range-change case: 2.84 to 0.053 uA at tt and
       4.62 to 0.110 uA at ff_hot (schematic).
   * - R23
     - serious
     - One CI run took 250 CPU minutes, over two hours on 2 cores.
     - Each deck sets its own tolerances by what its figure needs, held to
       the tolerance study's rule at ten times tighter: the converter,
       agreement and conversion decks at reltol 5e-4, the offset deck at
       1e-3, each with a 5 us maximum step, the logic deck at reltol 2e-3,
       droop at reltol 1e-3, and the kickback bisection from +-1 mV in 12
       steps with a 200 ns step cap.
     - Tolerance study, and the README's CPU table from the clean-clone run
       C3: 20.3 minutes of wall time and 134.1 CPU minutes on 8 cores, with
       SIGNOFF PASS on both configurations, and C4 with bypass in the logic
       deck: 20.9 and 135.8.
   * - R24
     - minor
     - The README did not say why no stability or start-up row applies.
     - It says that the converter has no feedback amplifier and no
       self-biased block.
     - README.
   * - R25
     - minor
     - The converter measurement took each frame's expected range from the
       ``narrow`` pin at the frame's sampling instant. A pin moved after the
       rising edge of cycle 30 of the frame before applies a frame later, as
       the datasheet says, and such a run would have read as a 1024 LSB
       error. In the automatic mode the pin does not set the range at all.
     - The measurement reads the range of each code from ``dout_narrow`` and
       checks it against the range that the rule gives: the pins at the
       rising edge of cycle 30 of the frame before, or with ``auto_range``
       high the automatic rule from the frame before. A frame in another
       range counts as a 1024 LSB error in the converter and agreement
       benches and as a wrong frame in the automatic range bench.
     - Tests of the measurement with a pin change in cycle 31 and in cycle
       29, with the automatic deck's frames right and with one frame in the
       wrong range, and the own rows ``auto_range_function`` and
       ``auto_range_frames``.
   * - R26
     - serious
     - ``make converter`` failed on a fresh clone because it did not draw
       the layout, and it printed no frame's code.
     - Every target that runs signoff takes its prerequisites from one
       list. ``make converter`` runs tt alone and prints each frame's level,
       common mode, range, code and ideal code. The README opens with a
       quick start.
     - Both quick-start commands on a fresh clone with an empty HOME
       (README, run Q1): ``make converter`` in 10.6 minutes of wall time
       with every frame's code printed, ``make test`` in 5.5 s.

Review of the datasheet
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - D1
     - moderate
     - The datasheet called ``dout`` valid from the rise of ``eoc``, did not
       say that the logic's power omits wiring capacitance, and gave one
       narrow offset draw.
     - Pin table, power rows and offset row restated.
     - Datasheet, README.
