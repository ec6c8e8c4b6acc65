.. ---------------------------------------------------------------------------
.. datasheet.rst : nowtune LC VCO macro datasheet
.. ---------------------------------------------------------------------------

===========================
nowtune LC VCO Datasheet
===========================

1 Description
=============

nowtune is an LC VCO hard macro on IHP SG13G2 for the local oscillator of a
GNSS and L-band receiver. It covers 1.472 to 1.704 GHz at every corner from
-40 to 110 C on a 1.14 to 1.26 V supply. The tank holds a 6-bit binary bank of
MIM capacitors and a MOS varactor of two segments, so that a mode pin selects
a wide tuning gain for acquisition or a narrow one for tracking. A
differential source-follower buffer drives the outputs lo_p and lo_n, and a
CML divide-by-4 drives fdiv, which the band-select logic counts against a
50 MHz reference to choose the bank code.

Every block is built from the kit's sg13_lv devices at 1.2 V. The core (the
cross-coupled PMOS pair, its NMOS tail, the bank and the varactor) is drawn in
Magic with the bank in common centroid. The coil is a lumped model of 2 nH
with a Q of 22 at 1.6 GHz and lies outside the drawn core.

The frequency falls as the bank code rises and as vtune rises. Code 0 gives
the top of the band and code 63 the bottom.

Each figure in this datasheet names the circuit it comes from. "Extracted
core" is Magic's extraction of the drawn core, with fingers and resistor
segments merged, simulated together with the coil, buffer and prescaler as
schematics with estimated wire loads. "Schematic" is the schematic with
estimated wire loads and junction areas throughout. "Model" is the
SystemVerilog behavioural model with parameters fitted at the same corner.

2 Block Diagram
===============

The macro is arranged as shown below. The coil and the blocks right of the
tank are outside the drawn core.

.. code-block:: text

    vdd ─┬───────────────────────────────────────────────────────────────┐
         │   pair: PMOS cross-coupled, sources at vdd   ◄── en1, en0       │
     tp ─┼──────────────────────────────────────────────────── tn          │
         │   bank: 6-bit cap_cmim + NMOS switches      ◄── b5 to b0        │
         │   var:  wide + narrow MOS varactor segments ◄── vtune, mode     │
         │   coil: 2 nH, Q 22 (model)   centre tap ct ──► tail (2 legs) ── vss
         └──► buf: PMOS source followers ──► lo_p, lo_n
                    └──► div4: CML ÷2 ÷2, CML to CMOS ──► fdiv ──► bandsel ──► band[5:0]
    ibias (50 uA) ──► mirrors for tail, buf, div4 and the varactor bias ──► vpark
    clk_ref (50 MHz), rst_n, start, measure, short_win, target ──► bandsel

3 Pins
======

3.1 Macro
---------

The pins of the macro (subcircuit ``nowtune``) are listed below. Logic
inputs swing from vss to vdd.

.. list-table::
   :header-rows: 1
   :widths: 12 10 20 58

   * - pin
     - direction
     - level
     - function
   * - vdd
     - supply
     - 1.14 to 1.26 V
     - supply of the core, buffer, prescaler and bias
   * - vss
     - supply
     - 0 V
     - ground
   * - ibias
     - input
     - 50 uA into the pin
     - reference current for every mirror of the macro
   * - en1, en0
     - input
     - logic
     - tail level: 00 off, 01 low level (2.4 mA tail), 11 high level (3.6 mA
       tail). en0 also enables the buffer, the prescaler and the bias of the
       bank and varactor, so 10 is not a working state.
   * - b5 to b0
     - input
     - logic
     - bank code, b5 the most significant bit. Code 0 gives the highest
       frequency and code 63 the lowest.
   * - vtune
     - input
     - 0 to 1.2 V
     - fine tuning. The tuning slope is negative: the frequency falls as
       vtune rises, in both modes and at every code.
   * - mode
     - input
     - logic
     - 1 selects the wide gain (acquisition) and 0 the narrow gain
       (tracking). In narrow mode the wide segment is parked on vpark.
   * - vpark
     - output
     - about 0.60 V, 31 kohm
     - park and hold level, a 20 uA mirror of ibias into 31 kohm. vtune must
       be held on it during band select, and a lock made in wide mode at
       vpark keeps its frequency when mode falls.
   * - lo_p, lo_n
     - output
     - differential, 100 fF per side
     - buffered oscillator output
   * - fdiv
     - output
     - logic
     - oscillator frequency divided by 4, for the band-select counter

3.2 Band-Select Logic
---------------------

The pins of the band-select logic (module ``nowtune_bandsel``) are listed
below. Every pin is a logic level, and every output is registered on
clk_ref.

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - pin
     - direction
     - function
   * - clk_ref
     - input
     - 50 MHz reference clock
   * - rst_n
     - input
     - asynchronous reset, active low. band resets to 32.
   * - start
     - input
     - a rising edge starts a code search
   * - measure
     - input
     - a rising edge counts one window at the present code, without a search
   * - short_win
     - input
     - with measure, selects the short window and the short wait
   * - target[10:0]
     - input
     - count that the search aims at, the target frequency times 0.64 us
       (1008 for 1.575 GHz)
   * - fdiv
     - input
     - fdiv of the macro
   * - band[5:0]
     - output
     - bank code, to b5 to b0
   * - count[10:0]
     - output
     - fdiv edges counted in the last window. One count of a 128-cycle
       window is 1.5625 MHz at the oscillator.
   * - busy
     - output
     - asserted from a request until its end
   * - done
     - output
     - asserted at the end of a search or measurement, until the next request
   * - hold_vtune
     - output
     - asserted through a search. The loop must hold vtune on vpark while it
       is asserted.
   * - error
     - output
     - asserted with done when a window counted no fdiv edge or the window's
       stop did not return because fdiv stopped. A search then ends with
       band at 32.
   * - out_of_range
     - output
     - asserted with done when a search ends at code 0 with its count below
       the target, or at code 63 with its count above it

4 Electrical Characteristics
============================

.. include:: results.rst
   :start-after: .. begin run
   :end-before: .. end run

The rows of the specification are listed below with the limit, the worst
figure of the run, the condition at which it occurs, the least and largest
value over the run's corners, temperatures, supplies and mismatch samples,
the circuit simulated, and the run's judgement. A stretch row gates nothing.

.. include:: results.rst
   :start-after: .. begin specification
   :end-before: .. end specification

The macro's own rows, which guard the band select, the device voltages and
the off current, are listed below in the same form.

.. include:: results.rst
   :start-after: .. begin own
   :end-before: .. end own

The rows judged on the drawn core alone are listed below.

.. include:: results.rst
   :start-after: .. begin core
   :end-before: .. end core

5 Tuning
========

5.1 Tuning Curves
-----------------

Adjacent codes overlap in wide mode (row ``overlap``), so every frequency of
the band is reached by at least one code. The tuning curves of all 64 codes
in wide mode at tt, ss_cold and ff_hot are shown below on the model, with the
parameters that ``make model`` fitted at each corner on the extracted core
(runs of 2026-12-23, committed in ``rtl/params``). ``make plot-tuning`` draws
them from ``benches/model_curves.sv`` in Icarus.

.. figure:: records/tuning_model.png

   Tuning curves of all 64 codes in wide mode at tt, ss_cold and ff_hot
   (model, fitted on the extracted core). The grey band is 1.472 to
   1.704 GHz.

The record below is ``make tank CORNER=ss_cold``, every code at Vtune 0, 0.6
and 1.2 V on the extracted core, from a run of 2026-12-23.

.. figure:: records/tank_ss_cold.png

   Tuning curve of all 64 codes at ss_cold (extracted core).

5.2 Tuning Gain in Both Modes
-----------------------------

The gain is taken at code 32 from points 0.05 V either side of 0.6 V, with
vtune driven through 1 kohm from an ideal source and no capacitance on the
pin. The table below gives it at each corner of the run, with the park
voltage. A capacitor on vtune, as a loop filter places there, lowers the
narrow-mode gain below the table and moves the wide-mode gain much less. No
figure is given here for a loaded pin.

.. include:: results.rst
   :start-after: .. begin kvco
   :end-before: .. end kvco

The narrow segment carries 0.44 of the varactor's width. In narrow mode the
wide segment is parked on vpark, so a lock made in wide mode with vtune at
vpark keeps its frequency across the mode change, and the narrow segment
alone must reach the lock's offset from that frequency (rows
``handover_reach`` and ``half_window``).

.. figure:: records/kvco_modes.png

   Frequency against vtune from the points of the kvco bench, wide mode
   solid and narrow mode dashed, at each corner (extracted core). The run
   is named in the title.

5.3 Behavioural Model
---------------------

The SystemVerilog model ``rtl/nowtune_model.sv`` wraps the band-select logic
unchanged and computes the oscillator frequency as

.. code-block:: text

    f = 1 / (2 pi sqrt(L C))
    C = C_fixed + s_b C_bank(code) + k C_bank(code)^2 + s_m C_var(vtune, mode)

with C_bank the sum of the bank leaf's six bit capacitances, C_var the
varactor leaf's swing-averaged capacitance in each mode, and s_m = s_w in
wide mode and s_n in narrow mode. The model bench fits C_fixed, s_b, k, s_w
and s_n at each corner from macro points at codes 4, 24 and 48 (Vtune 0.6 V,
wide mode) and at code 24 with Vtune at 0 V in each mode, and compares the
model with the macro at codes 0, 32 and 63, which it never fits (row
``model_match``). fdiv is f / 4 from a start phase drawn with a fixed seed,
after the start-up delay of the ``startup`` row. The design notes, section
8, give the fit and why it has a curvature term.

6 Start-Up
==========

Start-up is taken from en = 00 to 90 % of the settled differential swing,
from a disturbance sized by .noise and held for 100 ps at each step, at
ss_cold. The four cases are listed below.

.. include:: results.rst
   :start-after: .. begin startup
   :end-before: .. end startup

.. figure:: records/startup_ss_cold.png

   Swing of each cycle after enable at ss_cold, with the 90 % point marked
   (extracted core). Enable is at 5 ns.

7 Prescaler
===========

The prescaler is driven by the buffer and loaded by the kit's inverter
(sg13g2_inv_1) as the first gate of the counter. The table below gives, for
each corner of the run without mismatch, the least differential swing at its
input over codes 0 and 63 at both enable levels, the ratio furthest from 4,
the levels of fdiv, and the margin of the first latch's tail above its
saturation voltage.

.. include:: results.rst
   :start-after: .. begin prescaler
   :end-before: .. end prescaler

.. figure:: records/prescaler_band_ends.png

   Prescaler input (lo_p - lo_n) and fdiv at the top and bottom of the band,
   at the corner and enable level with the least swing of the run
   (extracted core).

8 Phase Noise Estimate
======================

ngspice has no periodic noise analysis, so the phase noise is an estimate.
The noise current across the tank is taken by .noise at the DC operating
point of code 32 in wide mode with Vtune at 0.6 V, and it is turned into phase noise at
1 MHz offset with the tank capacitance and the settled swing of a transient
of the same point. The estimate leaves out the up-conversion of flicker
noise, the tail's noise folded from twice the carrier, and the
cyclostationary gain of the pair. The figures of each corner are listed
below.

.. include:: results.rst
   :start-after: .. begin phase_noise
   :end-before: .. end phase_noise

9 Supply Pushing
================

Supply pushing is the change of frequency per volt of supply between the
coverage runs at 1.14 and 1.26 V, at each corner and at -40 and 110 C
(``python3 -m meas.pushing`` on the run's coverage folder). The least and
largest values over those pairs are listed below.

.. include:: results.rst
   :start-after: .. begin pushing
   :end-before: .. end pushing

10 Supply Current
=================

The mean supply current of the core, buffer and prescaler over a settled
transient is listed below for each corner that the supply bench runs, at
each enable level.

.. include:: results.rst
   :start-after: .. begin supply
   :end-before: .. end supply

11 Band-Select Timing
=====================

A rising edge of start sets the code to 32 and asserts busy and
hold_vtune. After the start-up wait the logic counts fdiv edges over one
window and compares the count with target. Because a higher code gives a
lower frequency, each trial bit is kept while the count still reaches the
target and cleared otherwise, and the next bit down is set. After the six
bits, one more window at the chosen code decides between it and the next
code up, and the nearer of the two is kept. done is then asserted and
hold_vtune released. A search holds seven windows.

The waits and windows below are the RTL parameters, in reference cycles of
20 ns. The last rows were measured by ``benches/search_time.sv`` in Icarus
on a steady fdiv.

.. include:: results.rst
   :start-after: .. begin timing
   :end-before: .. end timing

The wait after start covers the oscillator's start-up and the settling of
vtune to vpark. vpark has about 31 kohm of source resistance, so the loop
filter must settle on it within that wait or be driven through a buffer.
The table below gives the time from joining a loop filter (one capacitor
from vtune to ground, precharged to a rail) to vpark through a 100 ohm switch
until vtune stays within 2 mV of vpark (0.21 MHz, 0.13 counts at the
wide-mode gain of -103 MHz/V). It is ``make vpark-settle`` at each corner on
the varactor's schematic with its bias sink as an ideal 25 uA, in wide mode
so that the varactors' gates load vtune, from runs of 2026-12-23
(``records/vpark_settle_*.csv``). The level of vpark in that bench differs
from the macro's (0.57 to 0.66 V against 0.596 to 0.605 V), because the
bench's sink does not follow the corner as the macro's mirror does; the
times depend on the source resistance and the load.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - loop filter
     - tt (us)
     - ss_cold (us)
     - ff_hot (us)
   * - 10 pF
     - 2.16
     - 2.35
     - 2.03
   * - 47 pF
     - 8.41
     - 9.09
     - 7.78
   * - 100 pF
     - 17.35
     - 18.74
     - 16.03

Each cell is the slower of the two rails. The 128-cycle wait (2.56 us)
therefore serves a filter of up to about 10 pF, and SETTLE_LONG = 256
(5.12 us), the most that the logic's 8-bit timer holds, one of up to about
25 pF. A larger filter needs a buffer between vpark and the filter, which
the macro does not have. The
wait after a code step is set by the code-step row, where the bank's off
lines recover after a step that clears bit 5.

12 Layout
=========

The drawn core is 176.5 x 262.7 um, and its area row is in section 4. The
MIMs alone take about 14,800 um2, and TopMetal1's width and space rules set
the bank unit at 10.6 x 22.4 um. The checks of the drawn core are listed
below.

.. include:: results.rst
   :start-after: .. begin layout
   :end-before: .. end layout

.. figure:: records/core_layout.png

   Layout of the drawn core (``make layout-png``).

13 Deviations from the Specification
====================================

The ways in which the macro departs from the specification or from its
plan are listed below with their reasons.

.. list-table::
   :header-rows: 1
   :widths: 20 35 45

   * - item
     - this macro
     - reason
   * - varactor device
     - An sg13_lv NMOS used as a capacitor, with its gate on the control line
       (vtune, or the wide segment's park line) and its source and drain
       AC-coupled to the tank through 2 pF of cap_cmim and biased from vpark
       through a follower replica. The specification asks for MOS
       accumulation varactors.
     - The kit's only accumulation varactor is a high-voltage device. An NMOS
       with its gate AC-coupled needs about 1.1 V of gate bias at ss_cold to
       centre at 0.6 V, which a bias that does not follow a 1.14 V supply
       cannot give. A PMOS in its n-well has a capacitance minimum inside
       the tuning range at the bias that centres it, so its frequency would
       change slope.
   * - tuning slope
     - The frequency falls as vtune rises (section 5.2).
     - It follows from the varactor branch above.
   * - vpark pin
     - An output that the specification does not name, carrying the park
       and hold level.
     - The level at which the wide segment is parked in narrow mode and the
       level at which vtune is held during band select must be one voltage.
   * - core area
     - Larger than the plan's 150 x 150 um (own row ``core_area``, not
       met).
     - The MIMs and TopMetal1's rules set the size. A floorplan with devices
       under the MIMs is not drawn.
   * - frequency points
     - Each frequency point runs 30 ns. At ss_cold, code 16, such a point can
       read up to about 0.25 % high against a settled one.
     - The bank's line reference sags over about 700 ns once the tank
       swings. The band search itself waits 2.56 us after start.
   * - merged extraction
     - The benches simulate the extraction with fingers merged. The
       finger-by-finger extraction reads about 1.6 % lower in frequency.
     - The finger-by-finger extraction ran about seven times slower. The
       kit's models give a device simulated finger by finger more gate
       capacitance than the same device with ng fingers.

14 Records
==========

The plots and records of this datasheet are listed below with the make
target that draws each. ``RUN`` names the spec folder of a sign-off run and
defaults to ``build/signoff/nowtune/spec``.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - record
     - make target
     - circuit
   * - ``results.rst``
     - ``make datasheet RUN=...``
     - as each row states
   * - ``records/startup_ss_cold.png``, ``records/prescaler_band_ends.png``,
       ``records/kvco_modes.png``
     - ``make plots RUN=...`` (``make plot-waves``)
     - the run's circuit, named in each title
   * - ``records/tuning_model.png``
     - ``make plots`` (``make plot-tuning``)
     - model
   * - ``records/tank_ss_cold.png``
     - ``make tank CORNER=ss_cold``
     - extracted core
   * - ``records/kvco_narrow_tt.png``
     - ``make kvco MODE=narrow``
     - extracted core
   * - ``records/model_tt.png``, ``records/model_ss_cold.png``,
       ``records/model_ff_hot.png`` and their CSV
     - ``make model CORNER=...``
     - model against extracted core
   * - ``records/vpark_settle_tt.csv``, ``records/vpark_settle_ss_cold.csv``,
       ``records/vpark_settle_ff_hot.csv``
     - ``make vpark-settle CORNER=...``
     - varactor schematic
   * - ``records/backcalc_tt.csv``
     - ``make backcalc``
     - extracted core and schematic
   * - ``records/core_layout.png``
     - ``make layout-png``
     - drawn layout
