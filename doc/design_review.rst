.. ---------------------------------------------------------------------------
.. design_review.rst : faults found in the plan and their cover
.. ---------------------------------------------------------------------------

==========================
nowtune Design Review
==========================

1 Findings
==========

The plan was reviewed before design work by readers who had only the
specification and the plan, and who worked concrete cases through it. Each
fault that held is listed below with its fix and the bench or test in this
repository that covers it. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - DR1
     - With the varactor gates on the tank, the swing inverts the channel and
       the frequency peaks inside the tuning range (Vtune 0.5 to 0.7 V), so
       Kvco changes sign near the 0.6 V hold.
     - blocks band select
     - Varactor gates AC-coupled through cap_cmim and biased apart from the
       tank, with the branch chosen on the C-V bench.
     - ``benches/cv.sp`` at tt, ss_cold and ff_hot; own row ``slope_sign``
       (``kvco`` bench, no sign change at codes 0, 32 and 63, every corner)
   * - DR2
     - Two windows each one count off and a target rounded by half a count
       move the nearest-code decision by 1.5 counts, so a target 3.25 MHz
       above a code at ff_hot is missed.
     - risks band select
     - Each half of the 0.4 to 0.8 V window must move the frequency by half
       the largest code step plus 1.5 counts.
     - own row ``half_window`` at codes 0, 32 and 63, every corner; own row
       ``model_half_window`` at every code on the model
   * - DR3
     - Parking the wide segment at 0.6 V moves the frequency of a lock, and
       the narrow loop can need a Vtune outside 0 to 1.2 V.
     - breaks the hand-over
     - The search aims the wide-mode lock at 0.4 to 0.8 V, and the narrow
       segment is sized to reach those frequencies.
     - ``kvco`` bench and its own row ``handover_reach`` at tt, ss_cold
       and ff_hot
   * - DR4
     - Switched-off bank nodes pulled to vdd follow the tank swing and peak
       near 1.7 V at ff_hot.
     - oxide reliability
     - Off nodes biased at about 0.7 V from kit resistors, on nodes at vss.
     - ``kvco`` bench and its own row ``device_voltage`` (at most 1.5 V at
       every corner, codes 0 and 63, Vtune 0 and 1.2 V, both modes, every MOS
       device)
   * - DR5
     - An NMOS follower puts the prescaler's input common mode below what its
       clock pair and tail need, so the first latch's tail leaves saturation.
     - blocks prescaler and count
     - The prescaler AC-couples its input and biases its clock pair from its
       own reference.
     - ``prescaler`` bench prints ``tail_margin_mv``, the first latch's tail
       VDS over VDSAT in the whole macro; ``benches/div4.sp`` prints it for
       the block alone
   * - DR6
     - At ss_cold, code 63 and the low enable level, the loop gain is low and
       start-up from a thermal-noise-sized disturbance can exceed 200 ns.
     - risks start-up
     - gm sized at code 63, ss_cold and the low enable level; the row takes
       the worst of four cases.
     - ``startup`` row at ss_cold, four parallel runs: en 00 to 01 and 00 to
       11 at codes 0 and 63
   * - DR7
     - The locked rows imply about 430 transient points, which can overrun the
       CI time.
     - risks CI time
     - Benches start near the settled swing, run all points in one session
       and save only what they measure. Frequency points last 30 ns with both
       crossing edges fitted, and only the points a row needs are run.
     - README table of CI time per bench, from the logs of a whole run;
       ``make length`` compares a 30 ns point with a 200 ns one

2 Second Review
===============

A second reading of the plan raised the cases below. Each is listed with what
was done. A case still open stands in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - The hand-over formula of the plan drops a term. Equal frequency after
       the mode change needs Vn = 0.6 + (Vw - 0.6)/r, so a lock at 0.8 V with
       r = 0.35 needs 1.17 V, and the narrow segment alone may not reach it.
     - breaks the hand-over
     - The formula is corrected here. The narrow segment's reach is measured
       on transistors against wide-mode locks at 0.4 and 0.8 V.
     - own row ``handover_reach`` at codes 0, 32 and 63, every corner,
       restated against the wide-mode frequency at vpark plus and minus half
       the largest code step and 1.5 counts; own row ``model_handover`` at
       every code on the model, which the model's curvature term and its
       varactor scale in each mode meet (design notes, section 8)
   * - R2
     - Band select has no wait after start, so a search started together
       with enable counts a window while the oscillator is still starting.
     - finishes on a wrong code
     - The logic waits 128 reference cycles (2.56 us) after start and 28
       after each code step, and holds hold_vtune from start. The user's loop
       filter must settle to vpark within that wait.
     - ``rtl/nowtune_bandsel.sv``; ``logic_tb`` raises start together with
       enable and checks that the first code step comes 256 to 272 cycles
       later
   * - R3
     - The buffer's and prescaler's wire loads would vanish with the core's
       when the core is extracted.
     - hides a weak buffer
     - Wire loads are split. ``spice/wireload_core.spice`` goes with the core
       schematic, and ``spice/wireload_chain.spice`` stays in every run.
     - ``spice/nowtune.spice``
   * - R4
     - The prescaler rows can pass at the high enable level while the low
       level, with about two thirds of the tank current, gives too little
       swing.
     - hides a failing state
     - The prescaler bench runs both enable levels and reports the least swing
       and the worst ratio.
     - ``prescaler`` bench, points ``e11`` and ``e01``

3 Review of the First Cut
=========================

The landed first cut was read as a whole circuit and run once whole. The
findings and what was done with each are listed below. Findings still open
stand in the pending list under the key named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - FC1
     - The count bench's bridge had split thresholds, so Icarus saw x and
       clocked twice per edge. The 16-cycle window was 8 cycles.
     - voids count
     - Equal thresholds on every bridge into the logic.
     - own row ``count_window`` (exactly 16 reference cycles, every corner)
   * - FC2
     - A 10 ps disturbance made the start-up deck overrun the run limit.
     - no start-up value
     - 100 ps disturbance with sigma scaled; four cases as parallel runs.
     - ``startup`` row at ss_cold
   * - FC3
     - The bank's off lines settle in 1 to 2.4 us after a step that clears
       bit 5, while the next window opens 80 ns later.
     - risks band select
     - Line reference of 7 kohm switched by en0, wider drivers for bits 4
       and 5, and 28 reference cycles of wait after each code step.
     - own row ``code_step`` (codestep bench, ss_cold); ``tests/test_settling.py``
       holds the bench's wait equal to the logic's
   * - FC4
     - The counter-input inverter was wired with its pins swapped.
     - wrong bench load
     - Pins in the kit's order.
     - ``prescaler`` prints ``fdiv_high_v`` and ``fdiv_low_v``
   * - FC5
     - start is a level, so a start held through done restarts the search.
     - breaks band select
     - start and measure act on their rising edges.
     - ``logic_tb`` holds start through done and checks that no search
       restarts
   * - FC6
     - The device-voltage bench holds Vtune at 0.6 V, and the varactor sees
       1.52 V at Vtune = 0 at tt.
     - oxide stress
     - Vtune 0 and 1.2 V in both modes at codes 0 and 63, every corner; the
       varactor's gate now sits on the control line.
     - own row ``device_voltage`` at every corner
   * - FC7
     - The varactor's steep region sits above 0.6 V and moves with corner,
       so the half-window and hand-over margins fail.
     - risks band select
     - Gate on the control line, channel AC-coupled and biased from vpark
       through a follower replica that tracks the threshold.
     - own rows ``half_window`` and ``handover_reach`` at codes 0, 32 and 63,
       every corner; ``slope_sign``
   * - FC8
     - The prescaler ratio was interpolated, so a drifting delay read
       4.0013 and a swallowed cycle only 4.08.
     - row misjudged
     - Whole input cycles counted in every output period, 16 or more.
     - ``prescaler_divides`` row; ``tests/test_waveform.py``
   * - FC9
     - The leaf schematics hold no wire.
     - unreadable
     - Every leaf redrawn with wires; netgen matches each new netlist with its
       last revision.
     - ``xschem/compare.sh``, run once and recorded in the design notes
   * - FC10
     - en = 00 draws 7.3 uA at tt through always-on dividers.
     - port function
     - Varactor bias from a mirror that en0 turns off, line reference
       switched by en0, buffer and prescaler mirror gates pulled to vdd.
     - own rows ``off_current_tt`` and ``off_current``
   * - FC11
     - Supply-following gate bias and park give about -56 MHz/V pushing.
     - phase noise
     - vpark and vbias come from ibias and kit resistors, and vpark is the
       hold level on a pin of its own.
     - ``make check`` prints pushing from the coverage runs at 1.14 and
       1.26 V in both modes
   * - FC12
     - One whole run took 431 CPU-minutes.
     - blocks CI
     - Shorter points and only the points each row needs.
     - README time table
   * - FC13
     - ``extract_match`` compares the schematic with itself until the core
       is drawn.
     - misleading
     - The core is drawn and extracted; the row compares the extraction with
       the schematic and its estimated wire loads.
     - ``extract_match`` at tt, ss_cold and ff_hot

4 Review of the Corrected Plan
==============================

The corrected plan was read once more, with short runs of one varactor finger
and of the off state. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - PR1
     - 40 ns points leave too few rising crossings at 1.33 GHz for a 50
       crossing fit.
     - no value at code 63
     - 30 ns points, rising and falling crossings fitted together (53 at
       1.33 GHz).
     - ``tests/test_waveform.py``; coverage and overlap print code 63
   * - PR2
     - A 4 to 5 LSB varactor cannot meet the hand-over rule.
     - breaks hand-over
     - 356 um per side with a narrow share of 0.44: 8.1 to 9.1 LSB of
       swing-averaged range.
     - ``handover_reach`` and ``half_window`` rows
   * - PR3
     - Centring the NMOS branch at ss_cold needs 1.08 to 1.10 V of gate bias
       under a 1.14 V supply.
     - risks half window
     - Neither branch: the gate is on the control line and the channel is
       biased at 0.18 to 0.35 V from vpark (design notes, section 1).
     - ``half_window`` row at ss_cold; pushing figure
   * - PR4
     - en = 00 under 1 uA fails at ff_hot on leakage alone.
     - figure wrong
     - The target is under 1 uA at tt and under 10 uA at ff_hot.
     - own rows ``off_current_tt`` and ``off_current``
   * - PR5
     - If fdiv stops inside a window, the logic waits in CLOSE forever.
     - band select hangs
     - A stop that does not return within 8 reference cycles, or a window
       that counts no edge, ends the request with ``error`` and no code.
     - ``logic_tb`` stops fdiv inside a window and from the start

5 Changes to the Architecture
=============================

The work that closed the findings above changed the plan in the ways listed
below. Each change is covered by the rows and tests named.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - change
     - reason
     - covered by
   * - The varactor's gate is on the control line and its source and drain
       are AC-coupled and biased from vpark through a follower replica, so
       the frequency falls as vtune rises.
     - Neither branch of the plan could be centred from a bias that does not
       follow the supply (FC7, PR3).
     - ``slope_sign``, ``half_window``, ``handover_reach``, ``kvco_ratio``;
       coverage and prescaler take the band ends at code 63, 1.2 V and code
       0, 0 V
   * - A new output pin, vpark, brings out the park level, and the user holds
       vtune on it during band select.
     - The park level and the hold level must be one voltage.
     - ``kvco`` reads vpark from its operating point and fails if Vtune
       is held elsewhere
   * - The benches simulate the core from Magic's extraction with fingers and
       resistor segments merged (``layout/reduce_extraction.py``).
     - The finger-by-finger extraction ran seven times slower than the
       schematic, which the CI time cannot carry.
     - ``tests/test_reduce.py``; the design notes give the frequency shift
       that the merging causes
   * - The core's estimated wire loads apply only to the reference of
       ``extract_match``.
     - The extracted runs carry the drawn parasitics instead.
     - ``extract_match`` at three corners

   * - The band-select logic has two more outputs, ``error`` (a window that
       counts no edge, or a stop that does not return within 8 reference
       cycles) and ``out_of_range`` (a search that ends on code 0 or 63 with
       the target beyond it), and acts on the rising edges of start and
       measure.
     - A held start restarted the search (FC5), and a stopped fdiv left the
       logic waiting in CLOSE forever (PR5).
     - ``logic_tb``, ``reset_x``, ``flow_crossings`` and the planted logic
       fault
   * - The model's fixed capacitance, a scale and a curvature of the bank
       and a scale of the varactor in each mode come from five macro points
       (codes 4, 24 and 48 at Vtune 0.6 V, code 24 at 0 V in each mode),
       besides the bank and varactor leaves.
     - The tank in oscillation sees 12 to 15 % less capacitance per code than
       the schematic bank leaf, so a fit from the leaves alone missed the
       extracted macro by 1.9 to 3.5 %, and its step per LSB grows with code,
       so a model linear in the bank put the top step 5.8 % high (design
       notes, section 8).
     - ``model_match`` at codes 0, 32 and 63, which are never fitted,
       ``model_handover``, and the planted bank fault

6 Review of the Drawn Macro
===========================

The drawn and signed-off macro was read as a whole (netlists, layout script,
benches and the waveforms of one whole CI run), with short runs of single
leaves. Each finding is listed below with its state after the work that
followed and the row, bench or record that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - DM1
     - The phase-noise figure left out every node that moves the frequency
       at low offsets. vbias alone carries about 106 nV/rtHz at 1 MHz and
       sets the estimate near -102 dBc/Hz in wide mode.
     - figure untrue
     - The bench lists its nodes from the simulated netlist and adds each
       node's FM through one .noise of their weighted sum. vbias now
       follows a filtered copy of the park level (3.7 Mohm and 5.4 pF ahead
       of the follower, bypassed for about 1.4 us after en0), the channel
       feeds are 1.25 kohm and the mode switches about 1 kohm at ss_cold;
       the tails share a filtered gate and are switched by source footers,
       with a bypass timed from each enable edge. The FM total moved from
       -102.0 to -102.9 dBc/Hz (wide) to -122.1 to -125.9. vpark itself is
       still the 31 kohm reference.
     - ``phase_noise``; ``fm_total``; records ``phase_noise_before.csv``
       and ``phase_noise_after.csv``; ``vpark_drive`` in
       ``signoff/pending``; design notes, sections 10, 12 and 13
   * - DM2
     - The code step was benched 20 ns after the operating point, while the
       line reference was still sagging, so the 28-cycle wait was unproven.
     - band select on silicon
     - The line reference is a PMOS follower with a 150 uA source. The step
       is benched after the 2.56 us start wait against a held code, and
       CI's shortened sequence agrees with it within 0.02 counts from a
       6-cycle wait on; the logic keeps its 28 cycles.
     - ``code_step``; ``make codestep-sequence`` and its records
   * - DM3
     - The model's five parameters are fitted to five macro points.
     - model rows rest on a fit
     - Not changed yet; the model's block runs are the next piece of work.
     - ``model_match``, ``model_handover``
   * - DM4
     - The device-voltage check dropped the bulk terminal, while the
       varactor's source and drain forward-bias by 0.30 V at ss_cold.
     - reliability
     - The check now reads the forward bias of every source and drain
       against its bulk (``forward_max_v``): 0.30 V on the varactor and
       0.18 V on the mode switch's PMOS at vtune 1.2 V, ss_cold. The quiet
       bias kept vbias's level, so the troughs did not move (0.28 V at
       ss_cold); the bias that would cure it is not in the macro.
     - ``kvco`` bench's ``forward_max_v``; ``junction_forward`` in
       ``signoff/pending``
   * - DM5
     - The pre-layout estimate missed the pair's finger wiring (800 fF per
       side against 135 fF).
     - technique shown in part
     - Not changed yet.
     - ``extract_match``, ``make backcalc``
   * - DM6
     - 30 ns frequency points read high at every corner (0.174 % at tt,
       code 25, 0.6 V), largest where the varactor is steepest.
     - figures biased
     - The line reference no longer moves with the swing. ``make
       node-settle`` shows that the start lifts ct, which displaces the
       channel and the wide gates at 10 ns, and every node is back within
       about 100 ns. ``make length`` runs codes 0, 25 and 63 at 0.3, 0.6
       and 0.9 V in both modes (design notes, section 3).
     - ``point_length`` in ``signoff/pending``; records
       ``node_settle_tt.csv``, ``node_settle_ss_cold.csv`` and
       ``point_length_tt.csv``
   * - DM7
     - The tuning-gain table holds only with nothing on vtune. A loop
       filter's capacitor lowers the narrow-mode gain and moves the wide
       one much less.
     - datasheet
     - The drive is stated, with the lower loaded narrow-mode gain.
     - datasheet, section 5.2

7 Review of the Corrected Plan (Second Release)
===============================================

The corrections for the findings above were reviewed by reading and short
leaf runs. Each finding is listed below with its state.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - RR1
     - A filter after the vbias follower carries the varactor's gate
       current (93 nA per side at ff_hot, vtune 1.2 V); the channel feeds
       and the follower set a floor of -125.2 dBc/Hz at tt.
     - blocks the noise fix as planned
     - The filter is ahead of the follower, on its gate, and the follower
       is twice as wide at 160 uA with a constant-current sink, so the park
       level minus vbias holds and handover_reach at ss_cold rose from 0.22
       to 0.50 MHz (design notes, section 10).
     - ``phase_noise`` prints the sd_p and sd_n terms (-131.4 dBc/Hz each
       at ff_hot, the worst corner)
   * - RR2
     - Filtering the tail gate, ct or vtune stops the oscillator or the
       loop.
     - breaks startup
     - ct and vtune are not filtered. The tail gate is filtered at all
       times, and the legs switch at their sources; a bypass timed from
       every edge of en0 and en1 refills the filter from the diode. Start-up
       reads 13.6 to 32.7 ns at ss_cold on the extracted core.
     - ``startup``; ``benches/tail_step.sp``; design notes, section 13
   * - RR3
     - Block runs of the model would count the pair twice.
     - breaks model_match
     - Not yet built; the model still fits macro points.
     - ``model_match``
   * - RR4
     - Eight nodes near -130 dBc/Hz each sum to -121; the hand-made list
       missed sd_p, sd_n and ctrl_wide.
     - budget does not add up
     - The node list comes from the netlist and the total from one weighted
       .noise, which carries the correlations.
     - ``phase_noise`` (``fm_total_dbc`` of each mode)
   * - RR5
     - The run budget had no unit that carries between machines.
     - budget
     - ``make runtime`` and ``.ci/run`` print every bench and the whole run
       in reference points (one point of the coverage bench's tt runs).
     - README time table
