# nowtune

nowtune is an LC VCO hard macro on IHP SG13G2 (sg13_lv, 1.2 V) for the local
oscillator of a GNSS and L-band receiver. It covers 1.472 to 1.704 GHz at
every corner with a 6-bit MIM capacitor bank and a two-gain MOS varactor, and
it drives a source-follower buffer and a CML divide-by-4 whose output feeds a
band-select counter and code search in SystemVerilog.

Every block is transistors on the kit's sg13_lv devices. The core (pair,
tail, bank and varactors) is drawn in Magic Tcl with the bank in common
centroid, and the benches simulate its extraction; the coil, buffer and
prescaler are schematics with estimated wire loads and junction areas. A
real-valued SystemVerilog model (`rtl/nowtune_model.sv`), fitted at each
corner to the block and macro runs, wraps the band-select logic unchanged, and
the logic is routed with the kit's OpenROAD flow. The datasheet is
`doc/datasheet.rst`.

## 1 Block Diagram

The coil and the blocks right of the tank are outside the drawn core.

```
 vdd ─┬───────────────────────────────────────────────────────────────┐
      │   pair: PMOS cross-coupled, sources at vdd   ◄── en[1:0]        │
  tp ─┼──────────────────────────────────────────────────── tn          │
      │   bank: 6-bit cap_cmim + NMOS switches      ◄── b[5:0]          │
      │   var:  wide + narrow MOS varactor segments ◄── vtune, mode     │
      │   coil: 2 nH, Q 22 (model)   centre tap ct ──► tail (2 legs) ── vss
      └──► buf: PMOS source followers ──► lo_p, lo_n
                 └──► div4: CML ÷2 ÷2, CML to CMOS ──► fdiv ──► bandsel ──► band[5:0]
 ibias (50 uA) ──► filtered mirror for tail, buf, div4 and the varactor's filtered bias ──► vpark
 clk_ref (50 MHz), rst_n, start, measure, short_win, target ──► bandsel
```

## 2 Results

The table below holds every row of the specification and the project's own
rows, with the figure and the corner at which it is worst. The figures come
from the `.ci/run` of 2026-12-23 on a clean clone of 85dc588, the core with
the varactor's filtered bias and the footed tails (its 35 rows of
`signoff/nowtune.toml` passed with SIGNOFF PASS, the stretch row met, and
`signoff/nowtune_core.toml` was OPEN on the core's area alone). The time
table of section 5 is from the same run. The column
"circuit" says what each figure comes from: "extracted core" is Magic's
extraction of the drawn core (fingers and resistor segments merged, design
notes section 5) with the coil, buffer and prescaler as schematics with
estimated wire loads; "model" is `rtl/nowtune_model.sv` with the parameters
that the model bench fitted at the same corner in the same run; "RTL" is the
band-select logic in Icarus; "routed" is the logic through the OpenROAD flow;
"drawn core" is the layout alone. signoff's own table writes "met on the
schematic" for every transistor row, because the buffer and prescaler are not
drawn. A range gives the least and the largest value over the corners,
temperatures, supplies and mismatch samples that the row names.

| row | result | circuit | figure |
|---|---|---|---|
| coverage_low | met | extracted core | 1.4257 GHz (at most 1.472) at ff_hot, 110 C, 1.14 V; 12 values from 1.3238 to 1.4257 |
| coverage_high | met | extracted core | 1.7532 GHz (at least 1.704) at ss_cold, 110 C, 1.26 V; 12 values from 1.7532 to 1.8412 |
| overlap | met | extracted core | 87.91 % (at least 30) at ff_hot sample 1; 12 values from 87.91 to 89.14 |
| kvco_ratio | met | extracted core | 0.446 (0.25 to 0.5) at ff_hot; 0.436 to 0.446 |
| prescaler_swing | met | extracted core | 759.5 mVpp (at least 300) at ff_hot; 759.5 to 831.0 |
| prescaler_divides | met | extracted core | 4 whole input cycles in every output period, every corner and mismatch sample (15 runs) |
| startup | met | extracted core | 32.67 ns (at most 200) at ss_cold, en = 01, code 63; 13.6 to 32.7 ns over the four cases |
| extract_match | met | extracted core | 2.40 % (at most 3) at ss_cold; 2.14 to 2.40 %; the extraction against the schematic with the wire loads estimated before layout |
| supply_current | met | extracted core | 6.32 mA (at most 8) at tt |
| count_tt | met | extracted core | 0.84 counts (at most 1) at tt |
| count | met | extracted core | 0.84 counts at tt; 0.13 to 0.84 over the three corners |
| model_match | met | model | 0.036 % (at most 1) at tt; 0.034 to 0.036 % at codes 0, 32 and 63, which the fit does not use |
| model_overlap | met | model | 88.33 % (at least 30) at ss_cold over all 63 pairs; 88.33 to 89.72 % |
| bandsel_window | met | model | 128 reference cycles |
| bandsel_misses | met | model | 0 targets (at most 0) at every corner |
| bandsel_targets | met | model | 221 targets, 1.48 to 1.70 GHz in 1 MHz steps |
| logic_failures | met | model with RTL | 0 failures (at most 0) |
| logic_checks | met | model with RTL | 840 checks (at least 100) |
| reset_unknowns | met | RTL | 0 output bits X or Z after reset |
| flow_violations | met | routed | 0 route DRC and antenna violations |
| flow_setup_slack | met | routed | 0.047 ns (at least 0), slow and fast corners, 5 % derate |
| flow_hold_slack | met | routed | 0.122 ns (at least 0) |
| flow_derate | met | routed | 5 % |
| phase_noise (stretch) | met | extracted core | -121.0 dBc/Hz (at most -110) at ff_hot, wide mode; -124.6 to -121.0; an estimate that counts every frequency-modulating node (below) |
| device_voltage (own) | met | extracted core | 1.330 V (at most 1.5) at ff_hot; codes 0 and 63, Vtune 0 and 1.2 V, both modes, every corner |
| handover_reach (own) | met | extracted core | 0.50 MHz (at least 0) at ss_cold; 0.50 to 1.55 MHz |
| half_window (own) | met | extracted core | 3.96 MHz (at least 0) at ff_hot; 3.96 to 6.83 MHz |
| slope_sign (own) | met | extracted core | 0 sign changes at codes 0, 32 and 63, every corner |
| count_window (own) | met | extracted core | 16 reference cycles at every corner |
| off_current_tt (own) | met | extracted core | 0.071 uA (at most 1) at tt |
| off_current (own) | met | extracted core | 3.47 uA (at most 10) at ff_hot |
| code_step (own) | met | extracted core | 0.004 counts (at most 0.25) at ss_cold, 28 cycles after the step from code 32 to 16, 40 ns after the operating point, against a run held at code 16 (design notes, section 11) |
| flow_crossings (own) | met | routed | 0 register inputs fed across clock domains outside the synchronisers |
| model_half_window (own) | met | model | 4.77 MHz (at least 0) at ff_hot over every code; 4.77 to 6.04 MHz |
| model_handover (own) | met | model | 0.285 MHz (at least 0) at ff_hot over every code; 0.285 to 0.922 MHz (design notes, section 8) |
| core_area (own, core) | not met | drawn core | 86,238 um2 (at most 22,500) with the bias filters drawn beside the array, in `signoff/pending` |
| fm_total (own) | met | extracted core | -122.14 dBc/Hz (at most -122 in both modes) at ff_hot, wide mode; -125.9 to -122.1 from the phase_noise bench |
| junction_forward (own, not built) | not met | extracted core | 0.28 V forward on the varactor's source and drain at ss_cold, code 0, Vtune 0 (kvco bench's forward_max_v, a run outside CI), against troughs above -0.1 V; in `signoff/pending` |
| tank_balance (own, core) | met | drawn core | 1.23 % (at most 5) between the wiring capacitance of tp and tn |

DRC (the kit's KLayout deck) and LVS (Magic and Netgen) of the drawn core
pass in the same run, and the four planted faults are caught: the layout
fault (the bank unit's switch straps started at the wrong end, so every
switch is left off its top plates) by LVS of the core, the buffer's sizing
fault by `supply_current` (9.15 mA), the bank fault (the bit-4 switches'
gates drawn from their own bias line instead of b4, so bit 4 never turns on)
by `model_match` (39.9 % at ss_cold), and the logic fault (the nearer-code
decision comparing the wrong count) by `logic_failures` (16).

The phase-noise figure is an estimate from .noise at the DC operating point,
because ngspice has no periodic noise analysis. It is the tank's own term
plus the FM of every node on a device of the core that moves the frequency,
listed from the simulated netlist, each node's sensitivity measured on the
macro, and the FM total taken from one .noise of their weighted sum (design
notes, section 12). ibias reaches the macro through a kit PMOS mirror in
that bench, so it carries a real mirror's noise. The estimate leaves out
flicker up-conversion, the tail's noise folded from twice the carrier, the
pair's cyclostationary gain and the varactor's large-signal averaging of the
noise. Before the varactor's bias was filtered and the tails were footed,
the bias (vbias, vpark, ivar) set the estimate near -102 dBc/Hz in wide
mode (record `doc/records/phase_noise_before.csv`); the records after the
change are `doc/records/phase_noise_after.csv` and the figures of the table
above. The largest terms left are ct, from the cross pair's own flicker, and
vbias.

The supply pushing that `make check` printed from the same run (coverage
runs at 1.14 and 1.26 V) is listed below, least and largest over tt, ss_cold
and ff_hot at -40 and 110 C.

| point | pushing |
|---|---|
| code 32, vtune 0.6 V, narrow mode | -11.9 to -4.7 MHz/V |
| code 32, vtune 0.6 V, wide mode | +1.5 to +3.8 MHz/V |
| code 0, vtune 0 V, wide mode | -11.6 to +0.2 MHz/V |
| code 63, vtune 1.2 V, wide mode | -12.8 to -5.5 MHz/V |

The records in `doc/records` are `make tank CORNER=ss_cold` and
`make kvco MODE=narrow` at tt on the extracted core, `make backcalc` at tt,
`make model` at tt, ss_cold and ff_hot (model against the extracted core),
the model's tuning curves (`make plot-tuning`) and the layout
(`make layout-png`), from runs of 2026-12-23, and the start-up, prescaler
and kvco plots (`make plot-waves`) from the CI run above. The model records
and the committed parameters come from `make model` runs with the same decks
as that CI run's model bench, and read the same figures. The vpark hold
records are `make vpark-settle` at the three corners on the varactor
schematic (outside CI).

## 3 Ports

The macro's ports are listed below.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.2 V supply and ground |
| ibias | input | 50 uA bias current into the macro |
| en1, en0 | input | tail level: 00 off, 01 2.4 mA, 11 3.6 mA; off, the macro draws under 1 uA at tt and under 10 uA at ff_hot |
| b5 to b0 | input | bank code, 0 highest frequency, 63 lowest |
| vtune | input | fine tuning, 0 to 1.2 V; the frequency falls as vtune rises |
| mode | input | 1 wide gain (acquisition), 0 narrow gain (tracking) |
| vpark | output | park and hold level, about 0.60 V (0.596 to 0.605 V at tt, ss_cold and ff_hot), from a 20 uA mirror into 31 kohm; band select holds vtune on it |
| lo_p, lo_n | output | buffered oscillator, 100 fF load per side |
| fdiv | output | oscillator frequency divided by 4, CMOS |

In narrow mode the wide varactor segment is parked on the park line, a
filtered copy of the park level from the same mirror as vpark, so a lock made
in wide mode with vtune at vpark keeps its frequency when the mode changes
(the hand-over rows allow for the two levels' offset, up to 11 mV in narrow
mode at ff_hot, design notes, section 10).
vpark has a source resistance of about 31 kohm, so the loop filter must
settle to it within the wait after start, or be driven through a buffer: a
filter of up to about 10 pF comes within 2 mV in the 2.56 us wait at every
corner (`make vpark-settle`, varactor schematic; datasheet, section 11).

The band-select logic (`rtl/nowtune_bandsel.sv`) has the ports below.

| port | direction | function |
|---|---|---|
| clk_ref | input | 50 MHz reference clock |
| rst_n | input | asynchronous reset, active low |
| start | input | a rising edge starts a search for `target`; a start held high does not restart it |
| measure | input | a rising edge counts one window at the present code, with no search |
| short_win | input | with measure: a window of 16 clk_ref cycles instead of 128, after a wait of 8; a search always counts 128 |
| target[10:0] | input | the count that the search aims at, the target frequency times 0.64 us (1008 for 1.575 GHz) |
| fdiv | input | the prescaler's output |
| band[5:0] | output | the chosen code, to b5 to b0 |
| count[10:0] | output | the count of the last window |
| busy, done | output | a search or measurement runs; it has ended |
| hold_vtune | output | high from start to done: the user holds vtune on vpark |
| error | output | with done: a window counted no fdiv edge, or fdiv stopped inside a window so that the stop was not back within 8 clk_ref cycles; band is left at 32 |
| out_of_range | output | the search ended on code 0 or 63 with the target beyond it |

A search starts with a wait of 128 clk_ref cycles (2.56 us) for start-up and
the loop filter, during which hold_vtune is high, and waits 28 cycles after
each code step for the bank's off lines (design notes, sections 4 and 11).
A search for 1.575 GHz on a steady fdiv takes 1227 clk_ref cycles (24.5 us,
seven windows; `benches/search_time.sv` in Icarus).

## 4 Use

`signoff` is a tool that this project needs; it is installed on the machine
and is not part of the repository. Only its verdict SIGNOFF PASS means the
macro is signed off. SIGNOFF OPEN means that every failing item stands in
`signoff/pending`.

| command | what it does |
|---|---|
| `make check` | builds everything from source, runs the measurement tests, `signoff run` on `signoff/nowtune_core.toml` and on `signoff/nowtune.toml`, prints the supply pushing and then `signoff/pending`; this is what CI runs |
| `make test` | builds everything and runs the measurement tests alone |
| `make layout` | draws the core into `build/layout/nowtune_core.gds`; `make layout-png` redraws `doc/records/core_layout.png` |
| `make extraction` | Magic's extraction of the core with its fingers and resistor segments merged, which the benches simulate |
| `make tank CORNER=ss_cold` | tuning curve of all 64 codes at Vtune 0, 0.6 and 1.2 V on the extracted core, recorded as CSV and PNG in `doc/records` |
| `make kvco MODE=narrow` | frequency against Vtune (0 to 1.2 V in 0.1 V steps) at codes 0, 32 and 63, in `doc/records` |
| `make backcalc` | fits 1/f^2 against code at tt and compares the layout's part of the fixed capacitance with Magic's, in `doc/records/backcalc_tt.csv` |
| `make vpark-settle CORNER=tt` | a loop filter of 10, 47 and 100 pF switched onto vpark from either rail: time to within 2 mV, in `doc/records/vpark_settle_tt.csv` |
| `make length CORNER=tt` | a 30 ns frequency point against a settled one at codes 0, 25 and 63, Vtune 0.3, 0.6 and 0.9 V, both modes, recorded in `doc/records/point_length_CORNER.csv` (`JOBS=2` cores) |
| `make node-settle CORNER=tt` | the tank's bias nodes over 1 us from the operating point, as means over 8 carrier cycles, in `doc/records/node_settle_CORNER.csv` |
| `signoff sim sweeps/sweeps.toml tail_step --corner tt` | the tail's current through enable steps on the pair's leaf (`tail_noise` gives its current noise at 1 MHz) |
| `make codestep-sequence` | the code step after the 2.56 us start wait at ss_cold against a held code, and CI's shortened sequence, in `doc/records` |
| `make crossings` | each block's shortest bench where the ranges cross (fast and hot at low supply, passives against transistors) |
| `make pushing` | supply pushing from the coverage runs of the last sign-off |
| `make model CORNER=tt` | fits the model to this corner's block runs and macro points at codes 16 and 48, writes `rtl/params/nowtune_tt.params` and `doc/records/model_tt.csv` and `.png` (model against the extracted core at codes 0, 32 and 63) |
| `make bandsel TARGET=1.575G` | runs the search on the model at `CORNER` (default tt) and prints the code, the count and the vtune that the target needs in each mode |
| `make logic` | the logic's self-checking bench around the model at the three corners' parameters (Icarus); prints `failures` and `checks` |
| `make reset-x` | the logic from an all-X state; prints the output bits still X or Z after reset |
| `make flow` | the kit's OpenROAD flow on `nowtune_bandsel` (`$FLOW_HOME`, platform ihp-sg13g2, corners slow and fast, 5 % derate); prints route violations, slacks and clock-domain crossings outside the synchronisers |
| `make datasheet RUN=... RUN_LABEL=...` | regenerates `doc/results.rst`, the datasheet's tables, from a sign-off run folder |
| `make plots RUN=...` | redraws the datasheet's waveform and tuning plots in `doc/records` |
| `make runtime` | CPU-minutes, reference points and span of each bench of the last sign-off run (`WHOLE=` adds the whole run's CPU-minutes) |
| `xschem/compare.sh [REVISION]` | netlists every schematic and its copy at a git revision and compares them with netgen |

The tools come with the machine: ngspice, xschem, Icarus Verilog, Magic,
Netgen, KLayout, Yosys, OpenROAD with the OpenROAD flow scripts under
`$FLOW_HOME`, and the IHP SG13G2 PDK under `$PDK_ROOT`. `.ci/run` installs the Python packages of
`requirements.txt` into `build/venv` and runs `make check`.

## 5 CI Time

The time of each bench in the `.ci/run` of 2026-12-23 on a clean clone of
85dc588 is listed below, as `.ci/run` printed it (`make runtime`). The unit
is the reference point, the CPU time of one point of the coverage bench's
tt runs (four 30 ns points of the extracted macro per run, set-up
included), measured in the same run: 25.8 CPU-s in this run, against about
12 s on the core of a0134bf, because the extraction grew from 379 to 435
devices and 1813 to 2159 capacitors with the filters and timers. The run
had the machine's 8 cores, one ngspice thread per run, and took about 60 min
wall and 256.7 CPU-minutes (598 reference points) in all, installs, builds,
tests and faults included. That is above the plan's 550 points, and on a
machine with 2 cores it would take about 128 min (not run), more than CI's
120. The codestep (46 points, 19.7 CPU-minutes in one run) and kvco (102
points) benches cost most. The span is the wall time from a bench's first
run's start to its last run's end; benches overlap, so spans do not add up.

| bench | runs | CPU-minutes | reference points | span (min) |
|---|---|---|---|---|
| codestep | 1 | 19.7 | 46 | 19.7 |
| count | 3 | 27.6 | 64 | 9.7 |
| coverage | 12 | 20.9 | 49 | 3.5 |
| extract_match | 3 | 2.7 | 6 | 2.7 |
| flow | 1 | 3.9 | 9 | 3.9 |
| kvco | 3 | 43.9 | 102 | 15.1 |
| logic_tb | 1 | 0.2 | 1 | 0.2 |
| model | 3 | 23.6 | 55 | 11.0 |
| overlap | 12 | 28.3 | 66 | 5.2 |
| phase_noise | 3 | 16.2 | 38 | 9.2 |
| prescaler | 15 | 28.1 | 66 | 7.0 |
| reset_x | 1 | under 0.1 | 0 | under 0.1 |
| startup | 4 | 16.4 | 38 | 5.4 |
| supply | 2 | 4.1 | 10 | 11.5 |
| all benches | 64 | 235.5 | 549 | |
| whole run | | 256.7 | 598 | |

## 6 Documents

The datasheet (`doc/datasheet.rst`) gives the pins, the electrical
characteristics with their runs, the curves, the band-select timing, the
layout and the deviations from the specification. The design notes
(`doc/design-notes.md`) give the varactor's branch, each design failure met
with its fix, the settling after a code step, the extraction and parasitic
centring, the crossings, the schematic comparison and the model's fit. The design review (`doc/design_review.rst`) holds the faults found in
the plan, their fixes and the test or run that covers each.
