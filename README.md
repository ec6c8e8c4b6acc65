# nowtune

nowtune is an LC VCO hard macro on IHP SG13G2 (sg13_lv, 1.2 V) for the local
oscillator of a GNSS and L-band receiver. It covers 1.472 to 1.704 GHz at
every corner with a 6-bit MIM capacitor bank and a two-gain MOS varactor, and
it drives a source-follower buffer and a CML divide-by-4 whose output feeds a
band-select counter and code search in SystemVerilog.

Every block is transistors on the kit's sg13_lv devices. The core (pair,
tail, bank and varactors) is drawn in Magic Tcl with the bank in common
centroid, and the benches simulate its extraction; the coil, buffer and
prescaler are schematics with estimated wire loads and junction areas. The
behavioural model, the band-select search's benches and its flow are not
built yet.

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
 ibias (50 uA) ──► mirrors for tail, buf and div4
 clk_ref (50 MHz), rst_n, start, measure, short_win, target ──► bandsel
```

## 2 Results

The table below holds every row of the specification and the project's own
rows, with the figure and the corner at which it is worst. Every transistor
figure comes from the schematic with estimated wire loads, in the run of
`.ci/run` on a clean clone of 2026-12-22 (`signoff run
signoff/nowtune.toml`, ended SIGNOFF OPEN). A range gives the least and the
largest value over the corners, temperatures, supplies and mismatch samples
that the row names. Rows that are not met, and rows not built yet, stand in
`signoff/pending` with their best figure. Rows that the specification judges
on extracted transistors are met on the schematic only, because the core is
not drawn yet.

| row | result | figure (schematic) |
|---|---|---|
| coverage_low | met | 1.4309 GHz (at most 1.472) at ff_hot, -40 C, 1.14 V; 12 values from 1.3341 to 1.4309 |
| coverage_high | met | 1.8115 GHz (at least 1.704) at ss_cold, 110 C, 1.26 V; 12 values from 1.8115 to 1.9036 |
| overlap | met | 87.49 % (at least 30) at ss_cold sample 4; 12 values from 87.49 to 88.96 |
| kvco_ratio | met | 0.448 (0.25 to 0.5) at ss_cold; 0.401 at tt, 0.407 at ff_hot |
| prescaler_swing | met | 748.8 mVpp (at least 300) at ss_cold, en = 01; 825.6 at tt |
| prescaler_divides | met | 4 whole input cycles in every output period, at every corner and mismatch sample (15 runs) |
| startup | met | 43.35 ns (at most 200) at ss_cold, en = 11, code 63; 26.3 to 43.4 ns over the four cases |
| extract_match | met, not yet judged | 0.0002 % at ss_cold; the core is not drawn, so the schematic is compared with itself and the row proves nothing yet |
| supply_current | met | 5.84 mA (at most 8) at tt |
| count_tt | met | 0.68 counts (at most 1) at tt: 124 counted, 124.68 expected |
| count | met | 0.68 counts at tt; 0.33 at ff_hot, 0.0006 at ss_cold |
| model_match | not built yet | - |
| model_overlap | not built yet | - |
| bandsel_window | not built yet | - |
| bandsel_misses | not built yet | - |
| bandsel_targets | not built yet | - |
| logic_failures | not built yet | - |
| logic_checks | not built yet | - |
| reset_unknowns | not built yet | - |
| flow_violations | not built yet | - |
| flow_setup_slack | not built yet | - |
| flow_hold_slack | not built yet | - |
| flow_derate | not built yet | - |
| phase_noise (stretch) | met | -127.9 dBc/Hz (at most -110) at ff_hot; -129.6 at tt, -130.7 at ss_cold |
| device_voltage (own) | met | 1.307 V (at most 1.5) at ff_hot, Vtune 0.6 V only |
| handover_reach (own) | not met | -9.25 MHz (at least 0) at ss_cold; -7.95 MHz at ff_hot |
| slope_sign (own) | met | 0 sign changes at codes 0, 32 and 63, every corner |
| count_window (own) | met | 16 reference cycles at every corner |

The phase-noise figure is an estimate. The noise current across the tank is
taken by .noise at the DC operating point and turned into phase noise with the
settled swing, so it leaves out flicker up-conversion, the tail's noise folded
from twice the carrier and the cyclostationary gain of the pair.

The project's own figures from the same run are listed below.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| kvco.kvco_wide_mhz_per_v (code 32, 0.6 V) | 90.2 MHz/V | 75.2 MHz/V | 54.5 MHz/V |
| kvco.kvco_narrow_mhz_per_v | 36.2 MHz/V | 33.6 MHz/V | 22.2 MHz/V |
| kvco.half_window_min_mhz | 6.08 MHz | 11.03 MHz | 3.04 MHz |
| prescaler.tail_margin_mv (first latch, VDS over VDSAT) | 131 mV | 143 mV | 86 mV |
| prescaler.fdiv_high_v and fdiv_low_v | 1.223 and -0.017 V | 1.174 and -0.029 V | 1.276 and -0.010 V |
| count.f_div_mhz (code 32) | 389.6 MHz | 381.3 MHz | 397.9 MHz |

The tuning records of `make tank CORNER=tt` and `make kvco MODE=wide` at tt
are in `doc/records` (schematic, runs of 2026-12-22).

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

In narrow mode the wide varactor segment is parked on vpark, so a lock made
in wide mode with vtune at vpark keeps its frequency when the mode changes.
vpark has a source resistance of about 31 kohm, so the loop filter must
settle to it within the wait after start, or be driven through a buffer.

The band-select logic (`rtl/nowtune_bandsel.sv`) counts fdiv edges over a
window of 128 clk_ref cycles (16 with short_win). A search starts with a
wait of 128 clk_ref cycles (2.56 us) for start-up, during which hold_vtune is
asserted, and waits 28 cycles after each code step, which the codestep bench
sets (design notes, section 4).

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
| `make length CORNER=tt` | a 30 ns frequency point against a 200 ns one at the two band ends |
| `make crossings` | each block's shortest bench where the ranges cross (fast and hot at low supply, passives against transistors) |
| `make pushing` | supply pushing from the coverage runs of the last sign-off |
| `xschem/compare.sh [REVISION]` | netlists every schematic and its copy at a git revision and compares them with netgen |

The tools come with the machine: ngspice, xschem, Icarus Verilog, Magic,
Netgen, KLayout and the IHP SG13G2 PDK under `$PDK_ROOT`. `.ci/run` installs the Python packages of
`requirements.txt` into `build/venv` and runs `make check`.

## 5 CI Time

The time of each bench in the `.ci/run` of 2026-12-22 is listed below. That
run was held to 2 cores of the machine, with one ngspice thread per run, and
took 53 min wall and 102 CPU-minutes in all. CPU-minutes are the sum over a
bench's runs, from the times of each run's files, and the span is the wall
time from its first run's start to its last run's end. Benches overlap, so
the spans do not add up.

| bench | runs | CPU-minutes | span (min) |
|---|---|---|---|
| coverage | 12 | 4.9 | 2.5 |
| overlap | 12 | 25.2 | 12.7 |
| kvco | 3 | 10.4 | 6.8 |
| handover | 2 | 6.1 | 6.1 |
| prescaler | 15 | 25.0 | 14.7 |
| startup | 4 | 7.0 | 5.0 |
| extract_match | 3 | 1.4 | 1.4 |
| supply | 1 | 0.4 | 0.4 |
| devvolt | 1 | 0.5 | 0.5 |
| count | 3 | 20.8 | 12.8 |
| phase_noise | 3 | 0.6 | 0.6 |
| whole `.ci/run` (installs, tests, signoff) | | 102 | 53 |

## 6 Documents

The design notes (`doc/design-notes.md`) list each design failure met and its
fix. The design review (`doc/design_review.rst`) holds the faults found in
the plan, their fixes and the test or run that covers each.
