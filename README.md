# nowtune

nowtune is an LC VCO hard macro on IHP SG13G2 (sg13_lv, 1.2 V) for the local
oscillator of a GNSS and L-band receiver. It covers 1.472 to 1.704 GHz at
every corner with a 6-bit MIM capacitor bank and a two-gain MOS varactor, and
it drives a source-follower buffer and a CML divide-by-4 whose output feeds a
band-select counter and code search in SystemVerilog.

This is the first cut. Every block is transistors on the kit's sg13_lv
devices, simulated as schematics with estimated wire loads and junction
areas. The core is not drawn yet, so no figure below comes from an extracted
layout, and the behavioural model is not built yet.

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

The table below holds every row of the specification with its figure, the
corners it is judged at and its result. Every transistor figure comes from
the schematic with estimated wire loads, from the run
`signoff run signoff/nowtune.toml` on 2026-12-22; a range gives the least and
the largest value over the corners (and the temperature, supply and mismatch
points) that the row names. Rows that are not met, and rows not built yet,
stand in `signoff/pending` with their best figure.

| row | result | figure (schematic, signoff run of 2026-12-22) |
|---|---|---|
| coverage_low | met | 1.43095 GHz (at most 1.472) at ff_hot temp=-40 vdd=1.14; 12 values from 1.3341 to 1.4309 |
| coverage_high | met | 1.8115 GHz (at least 1.704) at ss_cold temp=110 vdd=1.26; 12 values from 1.8115 to 1.9036 |
| overlap | met | 87.4623 % (at least 30) at ss_cold sample 4; 12 values from 87.462 to 88.957 |
| kvco_ratio | met | 0.423904 (at least 0.25, at most 0.5) at ss_cold; 3 values from 0.40097 to 0.4239 |
| prescaler_swing | met | 748.951 mVpp (at least 300) at ss_cold; 3 values from 748.95 to 825.53 |
| prescaler_divides | not met | 4.00133 (at least 3.999, at most 4.001) at ss_cold sample 4; 12 values from 4 to 4.0013, 4 outside |
| startup | no value | 1 of 1 runs gave no value: at ss_cold, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/signoff/nowtune/spec/startup/ss_cold/run.log |
| extract_match | met | 0.000382889 % (at most 3) at ss_cold; 3 values from 5.5025e-06 to 0.00038289 |
| supply_current | met | 5.89826 mA (at most 8) at tt |
| count_tt | met | 0.65978 counts (at most 1) at tt |
| count | not met | 1.31746 counts (at most 1) at ff_hot; 3 values from 0.020027 to 1.3175, 1 outside |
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
| device_voltage | met | 1.30747 V (at most 1.5) at ff_hot |
| handover_reach | not met | -9.24569 MHz (at least 0) at ss_cold; 2 values from -9.2457 to -7.8881, 2 outside |

The project's own rows and figures are listed below.

| figure | value at tt | run |
|---|---|---|
| kvco.kvco_wide_mhz_per_v | 90.4 MHz/V (code 32, 0.6 V) | signoff run, schematic |
| kvco.kvco_narrow_mhz_per_v | 36.2 MHz/V | signoff run, schematic |
| kvco.slope_sign_changes | 0 at tt, ss_cold and ff_hot | signoff run, schematic |
| kvco.half_window_min_mhz | 6.12 (3.05 at ff_hot) | signoff run, schematic |
| devvolt.v_max_v | 1.31 V at ff_hot | signoff run, schematic |
| phase_noise.pn_1mhz_dbc | no value: the noise analysis wrote no data (bench since mended, not run again) | signoff run |

## 3 Ports

The macro's ports are listed below.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.2 V supply and ground |
| ibias | input | 50 uA bias current into the macro |
| en1, en0 | input | tail level: 00 off (under 1 uA), 01 2.4 mA, 11 3.6 mA |
| b5 to b0 | input | bank code, 0 highest frequency, 63 lowest |
| vtune | input | fine tuning, 0 to 1.2 V, frequency rising with vtune |
| mode | input | 1 wide gain (acquisition), 0 narrow gain (tracking) |
| lo_p, lo_n | output | buffered oscillator, 100 fF load per side |
| fdiv | output | oscillator frequency divided by 4, CMOS |

The band-select logic (`rtl/nowtune_bandsel.sv`) counts fdiv edges over a
window of 128 clk_ref cycles (16 with short_win). A search starts with a
wait of 128 clk_ref cycles (2.56 us) for start-up, during which hold_vtune is
asserted, and waits 4 cycles after each code step. The user's loop filter
must bring vtune to 0.6 V within that first wait.

## 4 Use

`signoff` is a tool that this project needs; it is installed on the machine
and is not part of the repository. Only its verdict SIGNOFF PASS means the
macro is signed off. SIGNOFF OPEN means that every failing item stands in
`signoff/pending`.

| command | what it does |
|---|---|
| `make check` | builds everything from source, runs the measurement tests and `signoff run signoff/nowtune.toml` whole, then prints `signoff/pending`; this is what CI runs |
| `make test` | builds everything and runs the measurement tests alone |
| `make tank CORNER=tt` | tuning curve of all 64 codes at Vtune 0, 0.6 and 1.2 V, recorded as CSV and PNG in `doc/records` |
| `make kvco MODE=wide` | frequency against Vtune (0 to 1.2 V in 0.1 V steps) at codes 0, 32 and 63, in `doc/records` |

The tools come with the machine: ngspice, xschem, Icarus Verilog and the
IHP SG13G2 PDK under `$PDK_ROOT`. `.ci/run` installs the Python packages of
`requirements.txt` into `build/venv` and runs `make check`.

## 5 CI Time

The time of each bench in one whole `signoff run` is listed below, measured
on an 8-core machine with one ngspice thread per run. Runs of one bench at
its corners and mismatch samples go in parallel.

| bench | wall time |
|---|---|
| whole `signoff run` | 67 min 38 s (431 min CPU) |
| startup | stopped by the 30-minute limit at ss_cold |

## 6 Documents

The design notes (`doc/design-notes.md`) list each design failure met and its
fix. The design review (`doc/design_review.rst`) holds the faults found in
the plan, their fixes and the test or run that covers each.
