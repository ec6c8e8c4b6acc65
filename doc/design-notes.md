# nowtune Design Notes

Each design failure met while building the macro is listed here with its
cause and its fix. Figures name the run that gave them. Every figure below
is from the schematic with estimated wire loads unless it says otherwise.

## 1 Varactor Branch

The varactor is an sg13_lv NMOS device used as a capacitor, with its gate on
the control line (vtune, or ctrl_wide for the wide segment) and its source
and drain AC-coupled to tp or tn through 2 pF of cap_cmim. The source and
drain are biased at vbias through 2.5 kohm of rppd. vbias is vpark less the
gate-source voltage of an NMOS follower replica at the varactor's current
density, and vpark is a 20 uA mirror of ibias into 31 kohm of rppd, so the
steep part of the swing-averaged C-V curve follows the device's own threshold
and sits at the park voltage at every corner, from a bias that does not
follow the supply. There is no feedback amplifier and no self-bias loop. The
frequency falls as vtune rises. The narrow segment is 0.44 of the 356 um of
width per side.

Two other branches were tried on the swing-averaged C-V bench
(`benches/cv.sp`, `signoff sim sweeps/sweeps.toml cv`) at tt, ss_cold and
ff_hot with 0.4 V of swing per side. The first cut's branch (gate AC-coupled,
source and drain on vtune) needs about 1.1 V of gate bias at ss_cold to centre
at 0.6 V, which a supply-independent source under a 1.14 V supply cannot
give. The PMOS branch with its n-well, source and drain on vtune has a
capacitance minimum about 0.05 to 0.1 V below its gate bias, and at the bias
that centres it (0.13 to 0.31 V) that minimum falls inside the tuning range,
so f(vtune) changes slope (179, 173, 170 and 180 fF over vtune 0 to 0.3 V at
tt with the gate at 0.25 V).

The figures below are from hand decks of the whole macro on the schematic
(30 ns points, the signoff headers of each corner), made while the varactor
was sized.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| kvco_ratio at code 32 | 0.445 | 0.439 | 0.436 |
| Kvco wide and narrow (MHz/V) | -104.0 and -46.3 | -103.0 and -45.2 | -109.4 and -47.8 |
| half_window margin (MHz) | 6.71 | 5.57 | 3.78 |
| handover reach margin (MHz) | 1.10 | 0.26 | 0.42 |
| largest adjacent-code step (MHz) | 9.15 | 9.27 | 8.87 |
| swing-averaged range | 371 fF, 8.6 LSB | 391 fF, 9.1 LSB | 347 fF, 8.1 LSB |
| vpark (V) | 0.605 | 0.596 | 0.602 |

The hand-over reach was met on the sixth sizing. The attempts, as the worst
margin at tt, ss_cold and ff_hot in MHz, were: 200 um with a diode replica
(-0.93, -2.95, +2.15); 2 pF coupling, 3.5 kohm and 300 um (-0.50, -1.43,
+0.39); 2.5 kohm and a narrow share of 0.44 (+0.41, -0.59, +0.92); 328 um
with a 24 um replica (ss_cold +0.24, ff_hot -0.10); 356 um with a 24 um
replica (+1.37, +0.47, -0.14); 356 um with a 28 um replica (+1.10, +0.26,
+0.42).

## 2 Failures and Fixes

The failures below were met in this order.

| failure | cause | fix |
|---|---|---|
| The divider sat at its metastable point in a noiseless transient and never divided. | The two latches of each stage are exactly symmetric, and a noiseless simulator has nothing to tip them. A first cut drew one load resistor 2% long so the run would leave that point, which builds an offset into the product. | The loads are symmetric again. The benches start the divider from an initial condition on its first latch's outputs instead. |
| The buffer's first operating point needed gmin stepping at tt, and its idle current with the sink off had to be watched at ff_hot. | With its current sinks off, the output pins float up near vdd and only the near-zero VSG of the current sources holds them off. | The block bench sets node hints for the first operating point, and prints the idle supply current with the sink off. |
| In one ngspice session, every transient after the first started from a wrong operating point, with ct at -0.44 V or tp at 2.1 V, and kvco read -565 MHz/V at code 32. | The benches started the tank with an initial condition of 0.9 V on tp and 0.3 V on tn. The coil is a DC short between them, so the operating point carried up to 0.65 A in the coil, and after a transient the next operating point could settle on a state with volts across the coil. | The tank starts from its true operating point and a 4 pC differential current pulse at the bench (about 0.8 V differential peak, near the settled swing). Each point of a bench starts with `reset`, which finds the operating point afresh. |
| The prescaler bench ran the low enable level as the high one, and the kvco bench never entered narrow mode. | ngspice reads a bare word in a control-language `if` (`if $enable eq e01`) as a vector name. The test failed with a warning and took the other branch. | The loops run on numbers (tail legs, wide flag) and set the label as a variable. |
| The kvco post-processing found no file for the 0.55 V point. | A list set with `set points = ( 055 065 )` is read as numbers, so the file names lost their leading zero. | The points are one literal `foreach` list, and a flag chooses which run in each mode. |
| The prescaler read a ratio of 4.0019 at every point at tt. | The divider's delay settles over about 30 ns after start, while its AC-coupled input bias charges. Two separate frequency fits from 10 ns saw the delay drift as a ratio error. | The ratio is counted as input cycles per output cycle between output edges after 40 ns. The same run then reads 3.9998 to 3.9999. |
| The start-up bench ran with its default disturbance, and the phase-noise bench wrote no noise data. | A one-point .noise gives a scalar, which ngspice refuses to index, and a `save` list set for the transient leaves .noise with nothing to write. | The start-up bench takes the mean of the one point and carries the size to `alterparam` as a string variable. The phase-noise bench resets the circuit before .noise. |
| The count bench's 16-cycle window lasted 8 reference cycles and every count was even (124, 122, 126), so `count` read 1.32 at ff_hot. | The adc_bridge into the logic had in_low at 0.4 vdd and in_high at 0.6 vdd. Between them it gives UNKNOWN, Icarus sees x, and `posedge` fires on 0 to x and again on x to 1, so both clocks ran at twice their rate. | Equal thresholds at vdd/2. The bench brings the logic's window enable out through a bench wrapper and prints its length in reference cycles as `window_cycles`, a row of its own (exactly 16). |
| fdiv topped out at 1.14 V at tt and 1.05 V at ff_hot. | The counter-input inverter was instantiated with its pins swapped. The kit's cell puts the output first (`sg13g2_inv_1 Y A VDD VSS`), so the inverter drove fdiv from a floating input. | Pins in the kit's order. The prescaler bench prints fdiv's high and low levels, now 1.17 V and -0.03 V at ss_cold. |
| `prescaler_divides` read 4.0013 at ss_cold with every output period holding four input cycles. | The ratio was interpolated from fractional cycle counts, so a 10 ps drift of the divider's delay over the span read as a ratio error, while a swallowed cycle would read only 4.08. | Whole input cycles are counted in every output period, over at least 16 periods, and their mean is the ratio. A drifting delay no longer moves it and a swallowed cycle shows as a period of three. |
| The start-up bench did not finish within signoff's 30-minute run limit at ss_cold. | Its disturbance was a 10 ps random source, and every step of such a source is a breakpoint: about 100,000 steps for each 250 ns case, four cases in series. | The disturbance holds each value for 100 ps with its sigma scaled to the same density, and each case (enable level and code) is a run of its own, in parallel. One case takes under 2 CPU-minutes. |
| One whole `signoff run` took 431 CPU-minutes, against 120 minutes of CI on a machine that may have 2 cores. | Every frequency point ran 50 ns, coverage ran six points at each of 12 conditions, the prescaler ran 8 points of 80 ns in 15 runs, and the count ran at 5 ps steps with gear integration. | Points of 30 ns with both crossing edges fitted (section 3), coverage at the two band ends only, the prescaler at the band's two ends at both enable levels, and the count at 10 ps steps with trapezoidal integration (7 CPU-minutes at tt against 9.3 with gear). |
| The prescaler bench wrote `e01_w_c0_v1.2` where the figures looked for `e01_w_c0_v1.20`. | ngspice's `set` stores an unquoted `1.20` as a number. | The label is set as a quoted string. |
| The first-cut varactor's steep region sat above 0.6 V and moved with corner (half-window 3.04 MHz at ff_hot against about 4.6 needed), and the narrow segment missed wide-mode locks by 9.25 MHz at ss_cold. | The gate bias was 0.92 vdd, which follows the supply, and centring that branch needs more gate bias than a 1.14 V supply leaves. | The gate on the control line and the channel AC-coupled, biased from vpark through a follower replica (section 1). |
| A replica diode tied to vpark let vpark climb from 0.613 to 0.697 V once the tank ran. | The tank's common-mode step at start-up pushed charge through the bias resistors and turned the diode replica off. | The replica is a follower with its drain on vdd and an 80 uA sink. |
| Frequency points read the tuning curve too high in vtune, by 9 MHz at one ss_cold point after 30 ns against 280 ns. | With 10 kohm bias resistors and 4 pF coupling capacitors, the varactor's source and drain took about 100 ns to return after the start-up step of ct. | 2 pF coupling and 2.5 kohm rppd, which settle in about 15 ns, for about 9 % more tank loss. |
| en = 00 drew 18.9 uA at ff_hot (schematic, supply bench). | The varactor's two dividers stayed on, and the buffer's and prescaler's PMOS mirrors leaked with their gates floating once their sinks were off. | The varactor bias comes from a mirror that en0 turns off, the bank's line reference has an enable switch, and a 1 um PMOS pulls each mirror gate to vdd at en0 = 0. 0.099 uA at tt on the schematic. |
| After the bank code stepped from 32 to 16, the next window read 1.1 counts low at a 4-cycle wait (ss_cold, first varactor). | The line drivers' PMOS has its source on the 0.69 V line reference, so at ss_cold it has about 0.55 V of VSG, and the off nodes, rectified by the swing through the switch junctions, pull the reference down. | The reference is a 7 kohm divider switched by en0, the drivers of bits 4 and 5 are wider, and the logic waited 28 reference cycles after each code step (codestep bench, sections 4 and 11). |
| The count bench's known-window tests failed after the code-step figure was added. | The code-step script named its 40 ns frequency window WINDOW_NS, which replaced the count's 320 ns window of the same name in the same module. | The code-step window is STEP_WINDOW_NS. |
| The extracted core ran about seven times slower than the schematic (215 s for a 30 ns point of two macros), and its operating point needed gmin stepping. | Magic gives every gate finger its own transistor (560 in the pair) and every resistor segment its own device, and leaves metal islands that reach only capacitors. | `layout/reduce_extraction.py` merges fingers into ng devices with summed junction areas and resistor chains into one resistor, and drops the islands; 31 s for the same point. Section 5 gives what this changes. |
| The whole `.ci/run` took 182 CPU-minutes with the core extracted, against the plan's 150. | The merged extraction simulates about 20 % slower than the schematic, and the rows added for the review (hand-over and half-window at three codes, device voltages at eight points, the code step) added about 35 CPU-minutes. | Every transient deck runs on ngspice's KLU solver, which gave the same waveform (the same frequency to 1e-11 on a 30 ns point at tt) in 12.1 s against 18.5 s. The hand-over and device-voltage points are taken from the kvco bench's own points (31 points a run against 48 in three benches). The phase-noise deck stays on the default solver because ngspice has no .noise with KLU. With these and the start-up and prescaler lengths of the next row, the `.ci/run` of 2026-12-23 on a clean clone of bd62358 took 148.2 CPU-minutes and 28.1 min wall on 8 cores, model, logic, flow and four planted faults included, and those of a526e16 and de9e2a2, whose model bench runs five macro points, 147.1 and 142.6 CPU-minutes. |
| The start-up bench ended in an error at every case of the whole run after the move to KLU. | Its deck runs a one-point .noise to size the disturbance, and ngspice has no .noise with KLU. | The start-up deck stays on the default solver. Its cases run 200 ns instead of 250: read again from the first 200 ns of the 250 ns waveforms of the run before, the latest start-up stays 50.6 ns (ss_cold, code 63), and one case moves by one cycle (43.9 to 44.5 ns). The prescaler's points run 64 ns instead of 70: from 10 ns on that holds 19 output periods at the band's lowest frequency (1.42 GHz, ff_hot), over the 16 that the ratio needs, and a ff_hot run with mismatch read the same swing (775.4 mVpp) and a ratio of 4 at every point. |
| The folded kvco bench read a wide-mode gain of -79.7 MHz/V at tt against -97.2 the run before. | Its gain points came after the code-step neighbours and did not set the code again, so they ran at code 62. | The gain loop sets code 32 first. |
| A model whose fixed capacitance came from one macro point missed the extracted macro by 1.9 % (fixed part from code 16) or 3.5 % (from code 48). | The tank in oscillation sees about 12 % less capacitance per code than the schematic bank leaf: about 7 % is Magic's wiring on the bank's off nodes (3.7 fF across each switch), the rest the pair's large-signal capacitance at the third harmonic and the common-mode ripple at twice the frequency. | The fit takes the fixed capacitance and one scale of the bank and varactor together from macro points at codes 16 and 48; the bit ratios and the varactor curves still come from the leaves (section 8). |
| The model's hand-over row missed by 0.069 MHz at ss_cold, code 63, where the transistor row read +0.23 MHz. | The model's step from code 0 to 1 was 5.8 % high (8.61 against 8.14 MHz), because the macro's step per LSB grows with code and a model linear in the bank cannot follow; the larger step raised the allowance by 0.23 MHz. | A curvature term in the bank capacitance and a varactor scale in each mode, from two more macro points (section 8): the step is 2.1 % high and the row is met with 0.068 MHz at ss_cold. |
| The first vpark hold bench started every case with vtune at 0.42 V instead of its rail. | The precharge switch took its control between ground and the hold pulse, so it was off before the hold closed and the filter floated at the operating point. | The precharge switch has its own control pulse, high until the hold closes; each case now starts at 0 or 1.2 V (checked on the first sample of every waveform). |
| The model's search of 221 targets took 61 s in Icarus. | The frequency was recomputed at every fdiv edge. | It is recomputed only when a control changes: about 7 s. |
| The varactor leaf deck of the model lost its bias setting between points. | ngspice's `reset` drops `alter` changes, and a value held in a vector is lost across `op` runs. | The deck uses `alterparam` and keeps the value in a string variable. |
| With KLU, the model bench stopped on its own check for a singular matrix. | KLU reports a singular matrix on the first operating-point attempt of the macro (AC-coupled divider inputs, extraction islands) and recovers by gmin stepping; the default solver pivots past it silently. | The model's decks stay on the default solver. |
| The first error output of the logic crossed clock domains outside the synchronisers (11 paths from the fdiv counter to `error`, found by the flow's crossing check). | `error` was set from the counter's value in the clk_ref domain. | A count of zero, read after the synchronised stop, is the only error condition. |
| The logic did not fit a 150 um die (119 % utilisation), and routing took 8.5 CPU-minutes. | The logic maps to about 930 cells, and the platform's routing tracks miss the cells' pin grid (324 violations in the first router iteration). | Area mapping, a 180 um die with a 140 um core, tracks at 0.48 and 0.42 um and a global-routing adjustment of 0.3: about 2.5 CPU-minutes. |
| Icarus would not pass a string parameter down to the model, and ended some benches with a line that could not be parsed. | Icarus 13 binds no typed string parameter passed through two levels, and prints `$finish called` on a plain `$finish`. | The parameter file comes in as a macro or by `defparam` from the top, and the benches end with `$finish(0)`. |
| The count's figure failed with "time does not increase" once its deck ran at reltol 1e-3. | ngspice writes one row for each event iteration of the XSPICE logic at one analog time, so 31 rows at 511.065 ns (the window's close) held the same time. | The wrdata reader keeps the last row of a repeated time and still refuses time that goes backwards. |
| The whole run's CPU time read zero when `.ci/run` took it from `times` through a pipe. | A pipeline or command substitution runs `times` in a forked shell, whose child times start at zero. | `.ci/run` writes `times` to a file from its own shell and reads that. |
| The flow's setup slack read -0.228 ns (at least 0) once the logic's wait after a code step was cut from 28 to 8 cycles. | The constant changed the synthesised logic, and the routed timing, at +0.047 ns with 28, had almost no margin. | The logic keeps 28 cycles; a shorter wait needs timing margin in the flow first. |

## 3 Length of a Frequency Point

Each frequency point of CI runs 30 ns from the bench's start charge, and its
frequency is fitted to the rising and falling crossings after 10 ns, about 26
of each at 1.33 GHz. `make length CORNER=tt` runs the two band ends for 200 ns
and compares that reading with one over 50 to 200 ns. The table below is from
those runs (`make length CORNER=tt` and `CORNER=ss_cold`) on the schematic
with estimated wire loads.

| corner | point | 10 to 30 ns | 50 to 200 ns | difference |
|---|---|---|---|---|
| tt | code 0, Vtune 1.2 V | 1.857205 GHz | 1.857290 GHz | -0.0046 % |
| tt | code 63, Vtune 0 V | 1.380753 GHz | 1.380733 GHz | +0.0014 % |
| ss_cold | code 0, Vtune 1.2 V | 1.816253 GHz | 1.817678 GHz | -0.0784 % |
| ss_cold | code 63, Vtune 0 V | 1.338327 GHz | 1.338353 GHz | -0.0020 % |

The short point misses 0.05 % at ss_cold, code 0 and Vtune 1.2 V, where the
tank swings 2.34 Vpp differential. A run of that point that saved the bank's
line reference and the centre tap showed both still moving after 10 ns: the
reference rises from 0.734 V at 10 ns to 0.739 V at 60 ns and ct from 0.637 V
to 0.642 V, with a time constant of about 20 ns, and the frequency follows
them. The error reads the band's top low, which is the safe side for
coverage_high. These runs were made with the first varactor and the 146 kohm
line reference. The reference is now a 7 kohm divider, but it still sags
over about 700 ns once the tank swings (section 4), so `make length` was not
run again and the item stays open in the pending list.

`make length` now runs codes 0, 25 and 63 at Vtune 0.3, 0.6 and 0.9 V in
both modes, each point a run of 200 ns on the extracted core, and compares
10 to 30 ns with 50 to 200 ns (record `point_length_tt.csv`). The largest
differences at tt are listed below.

| circuit | largest difference | where |
|---|---|---|
| line reference as a PMOS follower, first varactor bias (c305d5f) | +0.1664 % | code 25, Vtune 0.6 V, narrow mode |
| quiet varactor bias, 1.25 kohm feeds, 1 kohm mode switches (the circuits of 40fdb79) | +0.0583 % | code 25, Vtune 0.6 V, narrow mode |

Every point reads high, most at Vtune 0.6 V in both modes (0.051 to
0.058 %), where the wide segment is steepest, and least in wide mode at
0.3 and 0.9 V (0.001 to 0.014 %). The start lifts ct by 70 mV at tt and
displaces the channel and the wide gates, which the lower feed and switch
resistances now return faster (section 11). The limit of 0.05 % is still
missed, and ss_cold was not run on the second circuit.

A waveform of code 63 at 0 V (coverage, tt, -40 C, 1.14 V) was read behind
the figure: the differential swing is 1.47 Vpp at 3 ns and 1.50 Vpp at 9 ns,
then falls slowly to 1.485 Vpp at 30 ns, and the frequency over 10 to 20 ns
and over 20 to 30 ns differs by 0.007 %.

The benches whose figures are not a tank frequency, and the overlap, whose
figure is a ratio of neighbouring codes' spans, run with looser solver
settings. Each was read against its own deck at the fine settings on the
circuit (runs of 2026-12-23 on the extracted core of 1d418ff), as listed below.

| bench | corner | fine (10 ps, reltol 1e-4) | coarse | CPU time fine, coarse |
|---|---|---|---|---|
| overlap | tt | 88.798 % (15/16), 89.284, 89.157 | 88.804 %, 89.275, 89.153 (20 ps, 1e-3) | 125 s, 71 s |
| prescaler | tt | 844.2 mVpp, ratio 4, fdiv 1.2234 / -0.0172 V | the same to 0.1 mV (10 ps, 1e-3) | 92 s, 79 s |
| prescaler | ss_cold | 775.5 mVpp, ratio 4, fdiv 1.1741 / -0.0285 V | 775.2 mVpp, ratio 4, 1.1725 / -0.0263 V (20 ps, 1e-3) | 96 s, 49 s |
| count | tt | 122 counted, 122.89 expected, window 16 cycles | 122 counted, 122.83 expected, 16 cycles (10 ps, 1e-3) | 435 s, 197 s |
| startup | ss_cold, en = 01, code 63 | 48.448 ns | 48.448 ns (1e-3) | 92 s, 88 s |

At 20 ps the trapezoidal rule reads an LC tank low by about (w h)^2 / 12.
The overlap run shows it, -0.283 % at 1.677 GHz and -0.232 % at 1.521 GHz,
in the ratio of f^2, so both codes of a pair move alike and the overlap
moves by 0.01 points. The count compares its edges with the same run's
divided frequency, which the solver moves by 0.05 %, so it keeps its
figure. A count run at 20 ps was no faster (239 s), because the logic's
events and the error control set its steps, so the count stays at 10 ps.
The start-up bench is held by its 100 ps disturbance and keeps its
settings. The coverage, kvco, extract_match and model points stay at 10 ps
and 1e-4, because their figures are absolute frequencies or differences
of a few MHz, where a 0.28 % scale would move the hand-over margin by about
0.05 MHz.

## 4 Settling After a Code Step

The band search steps the bank code and then opens its next window. A step
that clears bit 5 must lift its 64 off nodes from vss to the line reference
(about 0.65 V once the tank swings), through the line driver's PMOS and each
node's 92 kohm bias resistor, while the swing, rectified by the switch
junctions, pulls the nodes down. The codestep bench steps the code from 32
to 16 at 20 ns and runs to 960 ns. Its figure is the frequency over the 40 ns
after the logic's wait against the same run's last 40 ns.

Two 1500 ns runs at ss_cold on the schematic (the code step alone, and code
16 held from the operating point) were read behind the figure. Both ended at
1.63245 GHz. After the step the frequency read -1.25 counts at 100 ns,
-0.56 at 340 ns, -0.22 at 500 ns and -0.06 at 700 ns, while line5 rose from
0.15 V to 0.63 V and the reference recovered from 0.553 V to 0.631 V. The run
held at code 16 read 2.6 counts high at 10 ns and settled by 700 ns, as its
reference sagged from 0.734 V to 0.650 V once the tank swung, so a point
started from the operating point is not a settled reference. The logic
therefore waits 28 reference cycles (560 ns) after each code step, which
the row `code_step` holds under 0.25 counts.

The same sag makes a 30 ns frequency point at ss_cold read high by up to
about 0.25 % at code 16 (4 MHz, 2.6 counts); the pending row `point_length`
keeps it. The band search itself is not affected, because it waits 2.56 us
after start.

## 5 Extraction and Parasitic Centring

The drawn core (`layout/nowtune_core.tcl`, `make layout`) is 176.5 x 262.7 um
(46,280 um2), twice the plan's 150 x 150 um. The MIMs alone take about
14,800 um2, and TopMetal1's width and space rules set the bank unit at
10.6 x 22.4 um. The area row stands in `signoff/pending`.

Magic finds about 802 fF of wiring capacitance on tp and 805 fF on tn,
against 135 fF per side in the estimate that the schematic carried. Regions
of the layout were removed one at a time and extracted again: about 285 of
the 293 fF from each node to vdd lies inside the cross-coupled pair, between
its drain columns and its own source columns and n-well, and about 67 of the
140 fF between tp and tn lies there too. The estimate counted the tank's
buses and MIM bottom plates but not the pair's own finger wiring. The pair's
wiring is part of any layout of a 560 um device and cannot be routed away.

`make backcalc` (record `doc/records/backcalc_tt.csv`) fits 1/f^2 against
code at tt, at codes 0, 16, 32, 48 and 63 and Vtune 0.6 V. The fixed
capacitance of the extracted core is 4242 fF differential and that of the
schematic without wire loads 3838 fF, so the layout adds 404 fF. Magic's
wiring capacitance on tp and tn, taken differentially, is 471 fF. The two
agree within 15 %, and the fit reads less because part of Magic's figure
couples to nodes that move with the tank (the bank's off nodes and the
varactor's channel).

The benches simulate the merged extraction (`make extraction`), in which
Magic's fingers are one device with ng fingers, as in the schematic. At tt,
code 32, with the varactor of that time, the finger-by-finger extraction
read 1.49687 GHz and the merged one 1.52137 GHz, against 1.55537 GHz for the
schematic with its estimated wire loads (3.76 % and 2.18 %). Merging the
transistors alone gave 1.52510 GHz, and keeping the metal islands changed the
merged figure by 0.05 %. The kit's models simulate a device finger by finger
with up to 20 % more gate capacitance than the same device with ng fingers,
and the 560 um pair carries most of that, so the finger-by-finger figure is
the pessimistic bound, 1.6 % below the figures of the benches.

## 6 Crossings

Each block's shortest bench was run once, outside CI, by `make crossings` at
three corners that the specification's ranges allow besides those of CI:
fast and hot at low supply (ff_hot_low: ff, 110 C, 1.14 V, passives bcs), and
the passives' corners against the transistors' (ff_passive_wcs: ff, 110 C,
1.26 V, res and cap wcs; ss_passive_bcs: ss, -40 C, 1.14 V, res and cap bcs).
Coverage ran at -40 and 110 C and at 1.14 and 1.26 V within each, as in CI.
The code step was not run there, because its line reference is slowest at
ss_cold, where CI runs it. The figures below come from the extracted core.

| corner | coverage_low (GHz) | coverage_high (GHz) | prescaler swing, ratio | start-up |
|---|---|---|---|---|
| ff_hot_low | 1.4115 | 1.8057 | 737.5 mVpp, 4 | not run |
| ff_passive_wcs | 1.3062 | 1.70376, missed | 693.4 mVpp, 4 | not run |
| ss_passive_bcs | 1.4225 | 1.8277 | 898.7 mVpp, 4 | 46.4 ns (29.7 to 46.4 over the four cases) |

coverage_high missed at ff_passive_wcs by 0.24 MHz, where the MIMs are at
their wcs value with the fast transistors' capacitance and the hot
temperature. The band sat low: the extracted core
read 1.723 GHz at the top (ss_cold, 110 C, 1.26 V, margin 1.1 %) and
1.411 GHz at the bottom (ff_hot, -40 C, 1.14 V, margin 4.1 %) in the whole
run before. The centring MIM went from 27.8 to 27 um per side, which lifts
the band by about 1.4 %. coverage at ff_passive_wcs then read 1.7318 GHz
(`signoff sim sweeps/sweeps.toml coverage --corner ff_passive_wcs`), and
coverage_high at ss_cold 1.7519 GHz. The case stands in `signoff/pending`,
since a fourth corner in the sign-off would run every row there.

## 7 Schematic Drawings

Every leaf schematic is drawn with wires, signal left to right and supplies
at the top and bottom. `xschem/compare.sh HEAD` netlisted the seven
schematics of the buffer, the prescaler and the bank unit against their
label-joined revisions and netgen found each pair to match uniquely, with
the same port order, instance names, parameters and node names. The pair was
compared the same way (`netgen -batch lvs` on the old and new netlists) and
matched. The bank and the varactor were redrawn together with changes to
their circuits, so their drawings were checked by the LVS of the drawn core
instead.

## 8 Model and its Fit

The model (`rtl/nowtune_model.sv`) computes f = 1/(2 pi sqrt(L C)) with

C = C_fixed + s_b C_bank(code) + k C_bank(code)^2 + s_m C_var(vtune, mode),

where C_bank(code) = sum of b_k C_bit[k], the six bit capacitances being the
on-minus-off differential capacitance of the bank leaf, and C_var is the
varactor leaf's swing-averaged capacitance against vtune in each mode, with
s_m = s_w in wide mode and s_n in narrow mode. Both leaves are driven by a
sinusoid of the settled tank swing, centre-tap level and frequency, the mean
of three macro points at codes 4, 24 and 48 (Vtune 0.6 V, wide mode). Those
three points and two more at code 24 with Vtune at 0 V, one in each mode,
give the five numbers C_fixed, s_b, k, s_w and s_n. The macro points at codes
0, 32 and 63, on which `model_match` is judged, are compared and never
fitted. The bank leaf runs 20 ns (from 10 to 20 ns it reads each code within
2 aF of 10 to 30 ns at ss_cold) and the varactor leaf 30 ns, because its
AC-coupled channel settles over about 15 ns (20 ns read up to 5.5 fF low).
The varactor leaf runs Vtune in 0.1 V steps and at vpark.

The scale s_b is needed because the tank in oscillation sees 12 to 15 % less
capacitance per code than the schematic bank leaf. About 7 % of that is the
layout's wiring on the bank's off nodes, which the leaf does not have, and
the rest is the pair's large-signal capacitance. With the fixed part from one
macro point and no scale, the model missed the extracted macro by 1.9 to
3.5 %. The fit is therefore a block fit of the bank and varactor shapes plus
a calibration on macro points, not a fit from block runs alone.

The curvature k is needed because the macro's step per LSB grows with code.
The steps imply a bit-0 capacitance of 40.7 fF at code 0 and 44.5 fF at
code 63 (ss_cold, from dC = 2 C df / f with the tank capacitance at each
code). The bank leaf does not show it: driven at the swing, centre-tap level
and frequency of the macro points at codes 0, 32 and 63 (2.12, 1.72 and
1.48 Vpp; 1.718, 1.506 and 1.346 GHz), its bit 0 reads 49.08, 49.10 and
49.11 fF, both from code 0 to 1 and from 62 to 63 (ngspice on the model
bench's leaf deck of the `.ci/run` of bd62358, 30 ns each, outside CI). The
varactor leaf in wide mode at vpark, at the same three drives, reads 379.2,
379.4 and 380.3 fF. The pair leaf (pair and tail, drains driven the same
way) reads 686, 669 and 657 fF: its capacitance falls by about 0.5 fF a code
as the swing falls, which lowers the top steps by only 0.14 fF more than the
bottom ones. The coil's series loss moves the frequency by under 0.1 %
across the band. None of these explains the 3.8 fF; the extracted bank's
wiring and the line reference's state during a 30 ns point (the open item
`point_length`) are not yet separated, so k is an empirical term. The fit
points carry that drift too: the code-24 point at ss_cold reads 1.5470 GHz
from its rising edges between 10 and 20 ns and 1.5449 GHz between 20 and
30 ns (fit_c24 of that CI run's model bench), and the same points at 0 V in
either mode hold to 0.1 %.

The bit capacitances come from the bank's schematic leaf, so a slip in the
bank schematic moves the model away from the extracted core, which is how
the planted bank fault is caught (`model_match` read 37.0 % at tt with the
bit-4 switches' gates off b4, a local run of the bench with the patch
applied to a copy, and 39.9 % at ss_cold in the fault run of the `.ci/run`
of a526e16). The model does not carry the bank's settling after a
code step; the `code_step` row shows 0.078 counts left after the logic's
28-cycle wait.

The row `model_handover` takes every code on the model: the narrow-mode
range must cover the wide-mode frequency at vpark plus and minus half the
largest adjacent-code step and 1.5 counts. The largest step is the one from
code 0 to 1. The attempts to meet it are listed below (`make model` at each
corner on the extracted core; the first row is the `.ci/run` of bd62358).

| fit | model_error_pct (tt / ss_cold / ff_hot) | step 0/1 at ss_cold, model against transistors (MHz) | hand-over margin (tt / ss_cold / ff_hot, MHz) |
|---|---|---|---|
| one scale s for bank and varactor, C_fixed and s from codes 16 and 48 | 0.117 / 0.231 / 0.066 | 8.612 / 8.143 | 0.72 / -0.069 / 0.68 |
| attempt 1: curvature k, one scale for both, from codes 4, 24 and 48 plus code 24 at 0 V in wide mode | 0.037 / 0.037 / 0.035 | 8.316 / 8.143 | 1.11 / -0.079 / 1.50 |
| attempt 2: curvature k and a varactor scale in each mode, plus code 24 at 0 V in narrow mode | 0.037 / 0.037 / 0.035 | 8.316 / 8.143 | 1.06 / 0.068 / 1.38 |

With one scale, the model's top step was 5.8 % high at ss_cold, which raised
the allowance by 0.23 MHz (6.65 against 6.42 MHz on the transistors), as much
as the transistor row's margin at code 63. A step is a difference of two
frequencies, so a frequency error of 0.23 % can move it by several percent.
The curvature brought the step to 2.1 % high and the frequency error at the
check points to 0.04 %, but the varactor then took the bank's smaller scale
and the narrow segment's reach at code 63 fell 0.22 MHz short of the
transistors'. A scale of its own in each mode, from the two tuned points,
puts the narrow curve at code 63 within 0.08 MHz of the transistors at
Vtune 0 (1352.65 against 1352.73 MHz at ss_cold) and the jump at the mode
change at -0.14 MHz against -0.11. The row is met with 0.068 MHz to spare at
ss_cold, less than the step's remaining error of 0.09 MHz in the allowance,
so the transistor row `handover_reach` (0.23 MHz at codes 0, 32 and 63)
remains the firmer figure. A wider narrow segment, which would widen both,
is not tried.

The figures of `make model` with attempt 2 at each corner (extracted core,
runs of 2026-12-23) are listed below.

| corner | model_error_pct | overlap_min_pct | misses of 221 | half-window margin (MHz) | hand-over margin (MHz) | s_b | k C_bank(63)^2 (fF) | s_w | s_n |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.037 | 88.89 | 0 | 5.85 | 1.06 | 0.864 | 27.3 | 0.921 | 0.923 |
| ss_cold | 0.037 | 87.34 | 0 | 3.20 | 0.068 | 0.850 | 75.8 | 0.864 | 0.859 |
| ff_hot | 0.035 | 90.00 | 0 | 4.97 | 1.38 | 0.876 | 8.3 | 0.973 | 0.971 |

In narrow mode at vtune = vpark the varactor leaf reads about 3 fF more than
in wide mode (about 0.5 MHz), because the wide segment's control node sees
the 1 kohm vtune drive in wide mode and the vpark capacitor in narrow mode;
the model carries that jump.

## 9 Holding vtune on vpark

During band select the user's loop holds vtune on vpark, which is a 20 uA
mirror into 31 kohm of rppd with a 2.4 pF MIM on it. `make vpark-settle`
switches a loop filter of one capacitor, precharged to 0 or 1.2 V, onto vpark
through 100 ohm at each corner, on the varactor schematic in wide mode with
its bias sink as an ideal 25 uA (runs of 2026-12-23, `doc/records`, on the
first release's bias). The time to within 2 mV of vpark, the slower rail, is
listed below.

| loop filter | tt (us) | ss_cold (us) | ff_hot (us) |
|---|---|---|---|
| 10 pF | 2.16 | 2.35 | 2.03 |
| 47 pF | 8.41 | 9.09 | 7.78 |
| 100 pF | 17.35 | 18.74 | 16.03 |

A hand estimate from the 31 kohm alone, 31 kohm x C x ln(0.6 V / 2 mV), gives
1.77 us for 10 pF; the bench reads about 20 % more, because the varactors'
gates on vtune (wide mode) and the MIM on vpark add to the load. The 2.56 us
wait after start serves up to about 10 pF, and the longest wait that the
logic's 8-bit timer holds (5.12 us) up to about 25 pF. A loop filter of
hundreds of pF needs vpark buffered, which is open in `signoff/pending`. At
the moment the switch closes, the filter shares its charge with the MIM on
vpark and pulls vpark itself to the filter's level (0.115 V for 10 pF from
0 V at tt, read from that run's waveform); both then settle together.

vpark keeps its reference and MIM in the second bias design (section 10),
which no longer loads it: the park line and vbias now come from a line
reference of their own, so a loop filter switched onto vpark moves neither.
The varactor block gained the port en0, and the bench ties it to vdd. The
table was not run again on the second design.

## 10 Varactor Bias and vpark Driver

### 10.1 Design

The varactor's channel bias vbias is an NMOS follower whose gate sits on a
filtered copy of the park level. The blocks of the bias are listed below.

| part | devices | purpose |
|---|---|---|
| vpark | MPARK_SRC 16u/1u (20 uA) into RPARK 31 kohm, CPARK 40 x 40 um | hold level for the user's loop filter, as in the first release |
| line reference vline | MLINE_SRC 48u/1u (60 uA) into RLINE1 to RLINE3, three RPARK in parallel | the like of vpark off the same ivar node, at a third of its impedance |
| line filter vfilt | RFILT 3.7 Mohm rhigh, CFILT 60 x 60 um (5.4 pF) | corner near 8 kHz, so the reference's 142 nV/rtHz reach vfilt at about 2 nV/rtHz |
| follower | MREP 56u/0.5u, MSINK_REP 160u/1u | twice the first release's follower at the same current density (160 uA), so park minus vbias is unchanged |
| sink filter nsink | RSFILT 3.7 Mohm rhigh, CSINK 60 x 60 um | keeps the sink reference's and ivar's noise off the constant-current sink |
| channel feeds | RBIAS_P, RBIAS_N 1.25 kohm rppd (1u/4.7u) | half the first release's resistance, for half its noise power |
| mode switches | 32u NMOS and 64u PMOS at 0.13 um | about 1 kohm at ss_cold; the park switch takes ctrl_wide to vfilt |
| start timer | MRAMP 1u/4u (about 0.3 uA from ivar) on MCRAMP 15u/5u, reset by en0 low, two inverters | holds MBYP_FP/MBYP_FN (across RFILT) and MBYP_SN (across RSFILT) closed for about 1.4 us after en0 rises |

The filter sits ahead of the follower, where no current flows, because the
thin gate conducts (the plan, section 7). The bypass PMOS across RFILT has
its well on vline, so no junction in the filter's own devices faces vdd.

### 10.2 Figures of Attempt 2

The phase-noise bench was run on the extracted core of a4535b4 (Magic's
merged extraction, `signoff sim signoff/nowtune.toml phase_noise --corner
CORNER -j 1`, runs of 2026-12-23). The block's total is formed from the
bench's own node figures: the vbias part counted once with the vbias gain,
the rest of each channel's noise (the feed and its switch, uncorrelated
between sides) with the channel gain, and ctrl_wide's noise less that of the
bench's vtune source in wide mode. It is a sum read off the bench's table,
not one .noise of the block alone.

| figure (dBc/Hz at 1 MHz) | tt | ss_cold | ff_hot |
|---|---|---|---|
| varactor block, wide / narrow | -128.3 / -127.8 | -128.9 / -128.8 | -126.4 / -125.7 |
| vbias term, wide | -130.4 | -132.3 | -127.9 |
| sd_p (and sd_n) term, wide | -133.1 | -134.6 | -131.3 |
| ctrl_wide term, wide / narrow | -135.3 / -139.5 | -133.3 / -136.5 | -134.3 / -136.5 |
| vfilt, nsink, ivar terms, wide | -137.4, -140.0, -141.7 | -139.1, -143.9, -141.6 | -133.8, -135.9, -139.7 |
| FM total of the macro, wide / narrow | -115.5 / -115.5 | -114.6 / -114.5 | -114.0 / -114.0 |

The block meets -126 dBc/Hz in both modes at tt and ss_cold and in wide mode
at ff_hot, and misses it in narrow mode at ff_hot by 0.3 dB. The FM total of
the macro is now set by the tail and ibias (section 13), which this design
does not touch. On vbias at ff_hot the follower contributes 3.4 nV/rtHz
(2.4 of it flicker), the sink 2.7, RFILT 2.0 and RSFILT 1.6 (leaf .noise
with ivar from a kit mirror).

Leaf runs of the block (the tank nodes held at 0.68 V through 1 ohm, ivar
from a kit NMOS mirror, en0 stepped at 0.1 us, build-only decks) gave the
start below. The figures were read by measurements at fixed times (byp falls at 1.42 us
at tt), not from a plotted waveform.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| bypass ends after en0 (us) | 1.32 | 1.42 | 1.26 |
| vfilt minus vline at 2.56 us after en0 (mV) | 0.38 | 0.19 | 1.13 |
| vbias drift from 2.56 to 5.9 us after en0 (mV) | -0.04 | -0.01 | 0.75 |
| vfilt minus vline settled, wide / narrow (mV) | 0.0 / -1.0 | 0.0 / -0.4 | 4.8 / 11.0 |

The last row is the filter's one fault. At 110 C the 64u PMOS switches'
junctions (n-well on vdd) and MREP's gate leak 1.7 nA into vfilt in wide
mode and 4.0 nA in narrow mode, which 3.7 Mohm turns into a shift of vfilt,
and so of vbias and the park line. Park minus vbias is unaffected, but the
park line then stands 11 mV above vpark in narrow mode at ff_hot, against
the 2 mV that the plan asks. A cascode on MREP's drain cut the leakage little
and moved vbias by 13 mV through MREP's lower drain voltage, so it was
dropped.

The rows below were run on the same extraction of a4535b4 (runs of
2026-12-23). Coverage, overlap and the model rows were not run on this
design, nor startup and supply at the other corners.

| row or figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| handover_reach (MHz, at least 0) | 1.489 | 0.488 | 0.465 |
| half_window (MHz, at least 0) | 5.521 | 6.651 | 3.832 |
| slope_sign (changes) | 0 | 0 | 0 |
| kvco_ratio | 0.444 | 0.436 | 0.443 |
| device_voltage (V) | 1.270 | 1.326 | 1.329 |
| forward_max_v, varactor junctions (V) | 0.197 | 0.293 | 0.306 |
| startup, worst of four cases (ns) | | 51.50 | |
| supply_current (mA) and off current (uA) | 6.369 and 0.111 | | |

The hand-over margin at ss_cold rose from 0.22 to 0.49 MHz, and half_window
at ff_hot fell from 4.08 to 3.83 MHz. The junction troughs are unchanged
(0.31 V forward at ff_hot).

The start figures of the table before come from the leaf with the filter
resistors as PMOS devices (0.15u/20u, a build before the rhigh chains); the
timer and bypass are the same, and the start was not run again with rhigh.

### 10.3 Failures and Fixes

| failure | cause | fix |
|---|---|---|
| vfilt 9 mV (wide) and 19 mV (narrow) above vline at ff_hot with MOS resistors as the filter | PMOS resistors and the bypass PMOS with their wells on vdd leak into vfilt through several Mohm | wells on vline, then rhigh resistors |
| filter MOS resistors of 0.15u width failed DRC (Metal1 area and notch next to the contact) | the generator's single finger at 0.15 um width | rhigh chains of 40 segments under the filter MIMs |
| vfilt stopped at 0.30 V at ss_cold after the bypass | a PMOS-only bypass cannot pass a level below its threshold from 0 V | transmission gate |
| vfilt 1 % short of vline when the bypass opened | 31 kohm with 5.4 pF settles in 0.17 us per time constant, and the first timer ran 0.9 us | line reference of three resistors in parallel (60 uA), and a timer of about 1.4 us |
| a push-pull park driver from a replica stack did not fit at ss_cold | the NMOS driver's gate sits 0.55 V above 0.6 V, and the source feeding it leaves triode at 1.14 V | not built; vpark kept as the first release's reference |

### 10.4 Attempt 1 and What Is Open

The first redesign made the reference a 60 uA mirror into about 10 kohm,
fed two identical push-pull followers (vpark and the park line, each a
120u/1u NMOS and a 120u/1u PMOS with its well at its source, about 50 uA)
from two gate nodes filtered by 3.5 Mohm of rhigh and a 64 x 64 um MIM each,
bypassed after en0 by a ramp timer, and took vbias from the park line
through a follower into 1.6 kohm. It missed handover_reach at ss_cold by
0.25 MHz, because a resistor sink under the follower tracks corner less
than the constant current it replaced (the park level minus vbias moved by
4 mV). It was not drawn.

Attempt 2 keeps the constant-current sink and is drawn. Open items: vpark
is still the 31 kohm reference, so a loop filter of 470 pF is not driven
(no vpark_drive bench or row was built); the park line is 11 mV above vpark
in narrow mode at ff_hot; the junction troughs (DM4) and the mode switch
PMOS's forward bias at vtune 1.2 V were not changed; the core grew to
about 225 x 350 um with the second row and the two filter MIMs.

## 11 Line Reference and Code Step

The bank's off lines come from the line reference ref through each bit's
PMOS driver. Once the tank swings, the off nodes' junctions rectify and
load ref by 8 to 12 uA at code 16, ss_cold, and the former 7 to 10 kohm
divider sagged from 0.73 to 0.65 V over about 700 ns. ref is now the source
of a PMOS follower (96u/0.13u, its well at its source) with a 150 uA top
source (24u/0.5u, 1:6 from a 4u/0.5u diode on a new 25 uA sink of the pair's
bias block), its gate on a rhigh divider at about 0.27 V with a 10 x 10 um
MIM. In leaf runs with 12 uA of load it moved ref by 4.1 mV at tt, 3.4 mV at
ss_cold and 4.9 mV at ff_hot; the level spreads from 0.56 V (ff_hot) to
0.77 V (ss_cold). The follower adds about 0.17 mA of supply. Its gate filter
does not act at 1 MHz, so ref keeps about 10 nV/rtHz, which the
phase-noise bench counts (the lines' terms are under -150 dBc/Hz).

Before the change, a 1 us run of the extracted macro from the operating
point and the start charge (code 16, Vtune 0.6 V, `benches/sweeps/node_settle.sp`)
showed the nodes below still moving after 10 ns.

| node | tt | ss_cold |
|---|---|---|
| ref | 0.725 V at 10 ns to 0.685 V | 0.725 V to 0.650 V over about 600 ns |
| vbias | 0.263 to 0.251 V, about 30 ns | 0.195 to 0.177 V |
| ctrl_wide | 0.574 to 0.600 V within about 100 ns | the same |
| ct | +3 mV | +10 mV within about 100 ns |
| vpark | within 1 mV | within 1 mV |
| frequency, 10 to 40 ns against settled | +0.13 % | +0.27 % |

After the change, `make node-settle` (records `node_settle_tt.csv` and
`node_settle_ss_cold.csv`, extracted core of 2b374f8, same circuit as the
records' commit) reads each node as a mean over 8 carrier cycles, so the
carrier's ripple on a node does not bias it. The swing no longer moves ref
(0.1 mV from the operating point to the end of the run at both corners),
but every node the varactor sees is still displaced at 10 ns by the start,
since ct rises by 70 mV (tt) to 129 mV (ss_cold) with the swing and couples
into the channel and the wide gates.

| node, move after 10 ns (mV) | tt | ss_cold |
|---|---|---|
| ref | -6.1 | -9.6 |
| line0 | -8.7 | -13.5 |
| vbias | -11.4 | -17.2 |
| sd_p | -28.5 | -44.7 |
| ctrl_wide | +11.1 | +39.3 |
| vpark | -1.0 | -3.4 |
| ct | +1.5 | +6.4 |

Every node is back at its operating level within about 100 ns, so the
remaining error of a point is its start, not a sag. The waveform behind the
ss_cold record was read: the differential swing is 1.91 Vpp at 8 ns and
1.86 Vpp at 990 ns, sd_p runs from -0.124 to +0.486 V once settled, and
the time step is 10 ps throughout.

The code step is benched in the sequence of a search (`make
codestep-sequence`, records `codestep_sequence_ss_cold.csv` and
`codestep_short_ss_cold.csv`): enable, the 2.56 us start wait at code 32,
the step to 16, then a window, against code 16 held from enable for the same
time. CI's `codestep` deck steps 40 ns after the operating point instead.
The two read as below at ss_cold on the extracted core.

| wait after the step (cycles) | full sequence (counts) | CI's sequence (counts) |
|---|---|---|
| 4 | 0.117 | 0.144 |
| 6 | 0.006 | 0.008 |
| 8 | 0.013 | 0.014 |
| 12 to 28 | 0.001 to 0.009 | 0.016 to 0.020 |

They agree within 0.02 counts from 6 cycles on, so the records support a
wait of 8 reference cycles after a code step. The logic keeps 28
(SETTLE_CODE), because a build with 8 re-synthesised and routed to -0.228 ns
of setup slack in the flow (section 2). No waveform behind the sequence
figures was read.

## 12 Phase-Noise Estimate

The phase_noise bench (`meas/noise.py`, a command bench over the core,
buffer and prescaler cells) estimates the phase noise at 1 MHz offset at
code 32 and Vtune 0.6 V in wide and narrow mode. The estimate is the tank's
own term plus the FM of every node whose voltage moves the frequency. It is
an estimate from .noise at the DC operating point, because ngspice has no
periodic noise analysis. It leaves out flicker up-conversion, the tail's
noise folded from twice the carrier, the pair's cyclostationary gain and the
varactor's large-signal averaging of v_n.

### 12.1 Node List

The node list is read from the core netlist that is simulated (Magic's
merged extraction under `signoff run`, the schematic with `--schematic`).
It holds every node on a terminal of a kit MOS, MIM or resistor of the core
other than tp, tn, vdd and vss. A node one MIM from tp or tn is a tank node,
and so are the gate and channel of any MOS on such a node: a MOS with its
source on its drain is a varactor, any other is a bank switch, whose bit
gives the node's state at code 32. The centre tap ct is a tank node too.
Every other node is a drive node, which acts through the nodes it drives. A
node one MIM from the tank on no varactor or switch, or a MOS bulk on a node
that no rule covers, stops the bench, so a change of the cells cannot drop a
node unseen. The extracted core and the schematic give the same 160 nodes at
code 32 (62 off and 64 on nodes of the bank, 6 switch gates, 2 varactor
channels, 2 varactor gates, ct and 23 drive nodes).

The sensitivity K of each kind of node comes from the sources below.

| node | K |
|---|---|
| vtune (narrow segment's gate) | Kn, from narrow mode at Vtune 0.55 and 0.65 V |
| ctrl_wide (wide segment's gate) | Kw - Kn, with Kw from wide mode at 0.55 and 0.65 V |
| sd_p, sd_n (varactor channels) | -Kw/2 each, since every varactor moves the frequency with its gate and against its channel, shared by width within its segment |
| off and on nodes of the bank | one K per node for each state, from 0.1 uA injected into every off node (61 mV each at tt) or 0.5 uA into every on node |
| ct | from 200 uA injected into ct |
| drive nodes and the switch gates | K_eff = sum of K_i v_i / v_node for a current into the node at 1 MHz (.ac), as its magnitude with the sign of its real part |

Each injection is a 30 ns point of the macro with the current present from
the operating point, and K follows from its frequency and the mean levels
over 10 to 30 ns against a base point without injection. The three
injections are solved together, and the varactor nodes' shifts are taken
off first, because each injection moves other nodes as well (200 uA into ct
lifts every off node by about 2.3 mV). The current into ct is taken from the
pair's current, so the swing falls with it (1.650 to 1.597 Vpp
differential at tt) and K of ct holds the swing's effect on the frequency as
well as the level's. That is the K that a low-frequency noise current of the
tail sees at ct.

The switch gates sit at a rail, where the switch is deep off or fully on and
its gate moves the tank's loss rather than its capacitance. A first cut of
the bench injected 100 uA into every gate and read -0.72 MHz/V at tt and
-1.41 MHz/V at ss_cold (-166 and -161 dBc/Hz against the 1 kohm drive).
Through the .ac gain they read -189.5 to -209.9 dBc/Hz. Both are more than 50 dB
below the FM total, so the gates are taken through the .ac gain, which saves
a transient point.

The bench's ibias reaches the macro through a kit PMOS mirror (two
sg13_lv_pmos of 8 um by 2 um, 2 fingers) from the bench's ideal 50 uA,
because an ideal source is noiseless in .noise. The ibias node then carries
19.5 nV/rtHz at 1 MHz at tt. The mirror's output has 0.27 V less VSD than
its diode and delivers 49.5 uA at tt, 1 % under the 50 uA of the other
benches.

### 12.2 Terms

Each node's term is (K v_n)^2 / (2 f_m^2) with v_n from one .noise of the
node at f_m = 1 MHz. The bank's off and on nodes are printed as one sum for
each state, whose .noise carries their correlation through the line. The FM
total is one .noise of a noiseless B source that forms the frequency
deviation, df = sum of K_i v(node_i) over the tank nodes, so it carries
every correlation between them. The terms of drive nodes are each one
node's view through the tank nodes and do not add. At tt in wide mode vpark
reads -101.7 dBc/Hz, vbias -102.4 and ivar -103.9, while the total is
-102.9, because ivar's noise lifts vpark and the follower's sink together
and part of it cancels at vbias.

The tank term is taken as before: .noise of the current across tp and tn
from 1.3 to 1.9 GHz, interpolated at the oscillation frequency and
converted with the settled swing. Wide mode takes the frequency and swing of
the base point, narrow mode the mean of its two gain points.

### 12.3 Figures Before the Bias Redesign

The figures below are from `signoff sim signoff/nowtune.toml phase_noise
--corner CORNER -j 1` on the extracted core, with the buffer and prescaler
as schematics (bench of 4676e0d, and of 2b4ac11 at ff_hot, which reads the
same 160 nodes, on the circuits of 1d418ff, runs of 2026-12-23). Every node's term is in `doc/records/phase_noise_before.csv`.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Kw and Kn (MHz/V) | -98.0 and -43.4 | -96.7 and -41.7 | -102.9 and -45.0 |
| K of one off node, one on node and ct (MHz/V) | 0.029, 0.089, 266 | 0.026, 0.228, 213 | 0.032, 0.045, 280 |
| tank term (dBc/Hz) | -129.4 | -130.8 | -127.6 |
| FM total, wide and narrow (dBc/Hz) | -102.9 and -111.7 | -102.0 and -111.5 | -102.9 and -111.4 |
| estimate, wide and narrow (dBc/Hz) | -102.9 and -111.7 | -102.0 and -111.4 | -102.9 and -111.3 |

The schematic with its estimated wire loads (`--schematic`, tt, bench of
2b4ac11) reads Kw -109.6 and Kn -48.6 MHz/V and estimates of -101.9 dBc/Hz
in wide mode and -110.6 dBc/Hz in narrow mode.

The stretch row of -110 dBc/Hz is missed in wide mode at every corner by
7 to 8 dB, as the review of the drawn macro found from the bias chain alone
(nowtune Design Review of the Plan, section 5). The bench's earlier figure
of -127.7 to -130.8 dBc/Hz was the tank term alone.

The largest terms in each mode are listed below (tt, with ss_cold in
parentheses, in dBc/Hz).

| node | v_n at tt (nV/rtHz) | wide mode | narrow mode |
|---|---|---|---|
| vpark | 141.3 | -101.7 (-100.8) | -111.3 (-110.7) |
| vbias | 109.7 | -102.4 (-101.4) | -103.2 (-102.5) |
| ivar (the bias mirror's input) | 22.4 | -103.9 (-102.4) | -115.2 (-114.1) |
| sd_p and sd_n, each | 109.7 | -108.4 (-107.2) | -108.6 (-107.5) |
| ctrl_wide | 9.4 wide, 138.2 narrow | -128.8 (-118.9) | -105.5 (-104.3) |
| tail gate (gate_low) | 20.7 | -111.8 (-106.7) | -116.8 (-116.0) |
| ibias | 19.5 | -112.4 (-111.5) | -117.3 (-120.8) |
| ct | 9.0 | -115.5 (-114.5) | -115.5 (-114.5) |
| vtune, through the bench's 1 kohm | 4.4 | -137.4 (-138.3) | -137.9 (-139.3) |

The bank stays far below. Over both modes and the three corners its line
reference reads -155.2 to -157.3 dBc/Hz, its lines -155.1 to -167.7, the
sum of its off nodes -154.3 to -156.1 and that of its on nodes -144.2 to
-159.5. A first run with 0.5 uA into each off node lifted every node by
0.3 V and read K of an off node 6 % lower at tt.

One waveform was read behind the figures, the base point at tt. The
differential swing is 1.654 Vpp from 3 to 6 ns, 1.650 Vpp from 10 to 20 ns
and 1.648 Vpp from 20 to 30 ns. The frequency is 1.53905 GHz over 10 to
20 ns and 1.53737 GHz over 20 to 30 ns, so the point still drifts by 0.11 %
while the varactor channels settle (the mean of sd_n falls from 0.278 to
0.256 V, that of sd_p from 0.268 to 0.265 V). Every point drifts alike, so
Kw reads 99.1 MHz/V from the first half and 96.9 MHz/V from the second, and
the 30 ns figure of 98.0 MHz/V lies between them.

### 12.4 Cost

A corner runs eight transient points of 30 ns in one ngspice session on
KLU (four gain points, the base point and three injections), one deck of
the two operating points, and one .noise deck for each mode (67
one-frequency .noise and .ac runs each). It took 113, 122 and 107 CPU seconds
at tt, ss_cold and ff_hot (90 to 106 s of them in the transient points) on
a shared machine. A coverage run at tt on the same machine in the same hour
took 202 CPU seconds for 16 points, 12.6 s a reference point, so the bench
costs about 8.5 to 9.7 reference points a corner, and about 27 at the three
corners, against 0.8 CPU-minutes (about 4 points) before.

### 12.5 Failures and Fixes

The failures below were met while the bench was built.

| failure | cause | fix |
|---|---|---|
| The tank's .noise sweep wrote no data (no such vector inoise_spectrum). | A .noise sweep of several points leaves its spectrum in the first of two plots and makes the second, the integrated noise, current. | `setplot noise1` before the spectrum is written. |
| Every .noise and .ac run took 0.3 s, and a corner needs about 140 of them. | Each run finds its own operating point, which needed gmin stepping from the kit's defaults. | Each mode's operating point is printed once and given as .nodeset lines: 0.08 s a run, with the same noise to 1e-10. |
| The transient deck stopped on a singular matrix. | KLU warns of a singular matrix on the first Newton step of the operating point and then completes it by gmin stepping, and the bench's error filter matched the warning. | Only the error form of the message is fatal. |
| A control-language print of a bank unit's node failed to parse (v(xdut.xcore.xbank.xunit5[31].sp)). | The control language reads the brackets of a bus instance as an index. | Every node is read through a noiseless B-source copy, whose expression accepts the names. |
| Nine transient points cost about 10 to 11 reference points a corner. | The switch gates had an injection point of their own. | The gates are taken through the .ac gain (section 12.1). |

### 12.6 After the Quiet Bias and the Footed Tails

With the varactor's bias filtered ahead of its follower (section 10) and the
tails on a filtered gate (section 13), the bench reads as below (record
`phase_noise_after.csv`, the circuits of 40fdb79, extracted core, runs of
2026-12-23). The record before the change is `phase_noise_before.csv`.

| figure (dBc/Hz at 1 MHz) | tt | ss_cold | ff_hot |
|---|---|---|---|
| FM total, wide / narrow, before | -102.9 / -111.7 | -102.0 / -111.5 | -102.9 / -111.4 |
| FM total, wide / narrow, after | -124.0 / -124.8 | -125.9 / -126.6 | -122.1 / -122.9 |
| estimate, worse mode, after | -122.9 | -124.6 | -121.0 |

The own row `fm_total` (at most -122 in both modes) is met by 0.14 dB at
ff_hot in wide mode. The largest terms there are ct (-125.6, the cross
pair's own flicker, section 13), vbias (-128.0) and sd_p and sd_n (-131.4
each). A further cut needs a longer or wider cross pair, which moves the
tank's capacitance and the band.

## 13 Noise of the Tail

Both tails and the four bias sinks take their gate from one node, gate_tail,
which is held at the mirror diode's level at all times, with the macro off
as well, since ibias flows whatever the enables. The diode reaches gate_tail
through 620 um of rhigh (2.0 Mohm at tt, 2.9 at ss_cold, 1.24 at ff_hot) into
three MIMs of 40 x 41.5 um (7.5 pF at tt), a corner near 10 kHz. Each leg is
switched at its source by a footer as wide as the leg at 0.13 um, and a like
footer under the diode, its gate on vdd, gives the diode the same drop, so the
72:1 ratio holds. The sinks share one 6 um footer. en0 drives the en0 leg's
and the sinks' footers, the AND of en0 and en1 the en1 leg's, so en = 10
stays off as before.

A footer that turns on draws its leg's channel charge from gate_tail, and one
that turns off returns it. A transmission gate across the filter resistor
(8u/0.13 on each side, 4 fingers) refills gate_tail from the diode for a
window after every edge of en0 or en1. Each enable's inverted copy drives
270 um of rhigh into a 20 x 20 um MIM, and an XOR of the enable and its
delayed copy holds the bypass closed while the copy lags. The window is
0.36 us at tt, 0.59 us at ss_cold and 0.20 us at ff_hot (leaf runs below),
and it starts again on each edge of en1 while the macro runs. No bias node
is switched to a rail, so the off state draws nothing more from vdd.

The devices that the change adds are listed below.

| device | size | reason |
|---|---|---|
| MFOOT_LOW, MFOOT_HIGH | 96u and 48u / 0.13, 48 and 24 fingers | 50 uA a finger, as in the diode's footer |
| MFOOT_DIODE, MFOOT_SINK | 2u and 6u / 0.13 | the diode's replica drop, the sinks' footer at the same density |
| RFILT, CFILT1 to CFILT3 | rhigh 0.5 x 620 um, 3 x cap_cmim 40 x 41.5 um | about 10 kHz; 2 Mohm keeps the tails' gate leakage to 1.3 mV at ff_hot |
| MBYP_N, MBYP_P | 8u / 0.13 each, 4 fingers | refill within 200 ns at ss_cold; equal widths so that their charges cancel as they open |
| RDLY0/1, CDLY0/1 | rhigh 0.5 x 270 um, cap_cmim 20 x 20 um | a window of 0.2 to 0.6 us |
| timer, XOR and drive gates | 0.5u and 1u to 4u / 0.13 | logic levels only |

### 13.1 Leaf Figures

The leaf benches hold ct at 0.6 V through a source whose current is the
tails' and park tp and tn at vdd. `benches/tail_noise.sp` feeds ibias through
a kit PMOS mirror, as the phase-noise bench does, and reads the tails' current
noise at 1 MHz through a noiseless current-controlled source, at en = 11.
`benches/tail_step.sp` steps the enables from off to 01 at 0.1 us, to 11 at
20 us and back to 01 at 40 us, and judges each step against the operating
point of the new state, which includes the filter's settled offset. Both ran
on the pair's schematic netlist of eecffda (the bench of 295d0b8) through a
configuration under build that lists nowtune_pair as its cell, runs of
2026-12-23. The tails' current noise is listed below.

| tail gate | tt (pA/rtHz) | ss_cold | ff_hot |
|---|---|---|---|
| on the mirror, the schematic of 2b374f8 before this change | 506 | 826 | 476 |
| filtered, footed tails | 57.5 | 51.0 | 65.2 |

The step figures are listed below, as the error of the tail's current
against the new state's settled level, in percent. The varactor sink is
within 0.09 to 0.31 % of its level 2.56 us after enable.

| step | at 200 ns, tt / ss_cold / ff_hot | worst after 1 us, tt / ss_cold / ff_hot |
|---|---|---|
| off to 01 | 0.24 / 0.17 / 0.41 | 0.31 / 0.10 / 0.38 |
| 01 to 11 | 0.37 / 0.04 / 0.66 | 0.42 / 0.16 / 0.61 |
| 11 to 01 | 0.27 / 0.24 / 0.39 | 0.31 / 0.15 / 0.33 |

The settled levels are 2.404 and 3.602 mA at tt, 2.375 and 3.561 mA at
ss_cold and 2.427 and 3.632 mA at ff_hot. Under the noise bench's mirror the
tails carry 3.564 mA at tt (en = 11) against 3.603 mA before the change
(-1.1 %), from the tails' lower drain voltage and the filter's offset.

One waveform was read, that of ss_cold. The current dips 5.7 % 5 ns after off
to 01, 2.6 % after 01 to 11 and rises 2.4 % after 11 to 01, and is within
0.22 % of the level at the end of the state 200 ns after each step. The bypass
opens 0.59 to 0.63 us after each edge with no visible step, and the current
then creeps by under 0.06 % towards the operating point over the 20 us of the
state. The error after 1 us is largest at ff_hot (0.6 %), because the
tails' gate current of about 1 nA drops 1.3 mV across the filter resistor
once the bypass opens.

### 13.2 Macro Figures

The figures below are from `signoff sim signoff/nowtune.toml BENCH --corner
CORNER` on the extracted core of eecffda (Magic's merged extraction, the
buffer and prescaler as schematics), runs of 2026-12-23. The phase-noise
bench at ff_hot ran from a copy of the bench with one filter changed (13.4).
The startup row reads 15.8 and 13.5 ns at code 0 and 31.8 and 24.9 ns at code 63 (en = 01 and
11) at ss_cold, against 200 ns. The waveform of code 63, en = 01 was read:
the differential swing is 0.71 Vpp over 20 to 30 ns, 0.94 Vpp over 30 to
40 ns and 1.00 Vpp over 180 to 200 ns. The schematic core of bd16a03 read
11.1 to 31.3 ns.

The phase-noise bench's terms of the pair's nodes are listed below in
dBc/Hz, wide mode and narrow mode, with the drawn macro before this change
(`doc/records/phase_noise_before.csv`) for comparison.

| node | before, tt wide | tt wide / narrow | ss_cold wide / narrow | ff_hot wide / narrow |
|---|---|---|---|---|
| ct (K at tt 269 MHz/V) | -115.5 | -127.5 / -127.5 | -131.2 / -131.2 | -125.8 / -125.8 |
| gate_tail (gate_low and gate_high before) | -111.8 and -115.1 | -134.1 / -139.1 | -135.2 / -145.0 | -132.6 / -135.1 |
| sink_s (the sinks' footer) | | -129.6 / -140.7 | -128.9 / -140.5 | -129.9 / -141.9 |
| ibias | -112.4 | -152.9 / -157.9 | -155.4 / -165.1 | -149.1 / -151.5 |
| foot_low, foot_high | | -150.8, -154.0 / -151.4, -154.6 | -153.4, -156.4 / -154.1, -157.1 | -149.3, -152.8 / -150.0, -153.5 |
| power sum of the rows above | | -124.8 / -127.0 | -126.3 / -130.5 | -123.7 / -125.2 |
| FM total | -102.9 / -111.7 | -103.5 / -113.4 | -103.7 / -113.5 | -103.4 / -113.4 |

The drive nodes' terms are each one node's view through the tank nodes, so
the power sum counts part of ct twice and is an upper bound. The target of
-128 dBc/Hz for the pair's nodes together is missed. ct alone reads -127.5
at tt and -125.8 at ff_hot, and the sum misses in wide mode at every corner.
Two terms stay above the target.

- ct keeps 2.21 nV/rtHz at tt, of which the cross pair's own noise is
  1.97 nV (1.40 nV from each PMOS, 1.34 of it flicker), the filter resistor
  0.65 nV and the tails 0.60 and 0.43 nV (a .noise of ct on the extracted
  macro at tt with each device's contribution printed, build deck). No bias
  change reaches the pair's share. The pair's width or length sets it, and
  both move the tank's capacitance.
- sink_s carries the 6 um footer's channel noise (1.6 nV/rtHz) into all
  four sinks, and through ivar into the varactor's bias (K of -294 MHz/V in
  wide mode at tt). A wider footer lowers it only with the diode's footer
  widened in step, which then no longer matches the tails' footers.

The supply bench on the extracted core reads 6.18 mA at tt and 6.47 mA at
ff_hot (en = 11), and off currents of 0.057 uA at tt and 2.78 uA
at ff_hot, below the drawn macro's 0.097 and 6.86 uA, since the footers at
0.13 um with the tails above them leak less than the tails alone did. The
core's DRC and LVS pass on eecffda (`signoff run signoff/nowtune_core.toml`),
and its area grows from 46,404 to 53,343 um2 (the filter column beside the tn
spine, the timer MIMs under it and the timer row under the tails).

At ss_cold on the same extracted core the prescaler bench reads 767 mVpp
(757 to 789 over its four mismatch samples) with division by 4 in every run,
the kvco bench reads handover_reach 0.30 MHz, half_window 5.39 MHz, a
device_voltage of 1.327 V and a kvco_ratio of 0.435, and the codestep row
reads 0.003 counts. Not run on this circuit: the prescaler, kvco and codestep
benches at tt and ff_hot, and the coverage, overlap, count, model and
extract_match rows. The tail step bench has no sign-off row and runs
outside CI from a configuration that lists nowtune_pair as its cell.

In the CI run of 85dc588 signoff noted that an operating point of the
startup bench converged only by ngspice's transient fallback, so a node may
float or be unsettled there. The start-up figures of that run (13.6 to
32.7 ns) agree with the runs above; which node needed the fallback was not
found.

### 13.3 Earlier Attempts

A leaf study of the drawn macro's bias block put a 3 Mohm rhigh and a 48 x 48
um MIM on the tail gate and cut the tail's current noise at 1 MHz from
562/1152/539 to 79/67/67 pA/rtHz at tt/ss_cold/ff_hot (64 x 64 um at
ff_hot). A tail of 1 um length and twice the width read the same, so the
tail's own flicker is not the limit. Three ways of starting such a filter
were tried on that leaf, and none went into the macro.

| attempt | start (tail to 90 %, ss_cold) | fault |
|---|---|---|
| filter after the enable gate, bypassed for 0.6 to 0.7 us by a ramp timer | 236 ns | 50 uA of ibias charges 7 pF of filter from 0 V at every enable |
| filter charged from the diode at all times, joined to the tail by an enable gate | 43 ns | the gate's channel noise reaches the tail gate unfiltered (163 pA/rtHz at ss_cold) |
| filter on the tail gate at all times, tails switched by source footers | at once | each tail's channel charge (about 75 fC) dips the gate by 19 mV, and 3.6 to 11 % of the current returns only with the 12 us filter |

The macro now carries the third with the bypass of the first, timed from each
enable edge.

### 13.4 Failures and Fixes

The failures below were met while the footed tails were built.

| failure | cause | fix |
|---|---|---|
| The tail's current ran 1.3 % above its settled level 1 us after 01 to 11 at ff_hot (leaf, 3.6 Mohm filter). | The tails' gate current of about 1 nA drops 2.3 mV across the filter resistor, which the bypass removes and which returns over the filter's 10 us. | Filter resistor 2.0 Mohm at tt and the MIM grown to keep the noise: 0.6 % at ff_hot. |
| The current stepped up by 0.3 to 0.4 % as the bypass opened. | The bypass PMOS was twice the NMOS, so its channel charge won. | Equal widths. |
| At ss_cold the current was still 0.6 % low 200 ns after off to 01. | A 4u bypass at mid-rail has several kohm at -40 C. | 8u on each side, 4 fingers. |
| DRC of the core: Metal3 notches under the tails' source straps, TopMetal1 spacing between the filter MIMs, a Metal5 notch between the timer MIMs. | The footers' drain risers ended beside the tails' via pads, the MIMs' top plates were joined by a 2 um strip, and the timer MIMs' plates met edge to edge. | A Metal3 band joins the risers under each tail, TopMetal1 as wide as the plates fills each gap, a Metal5 seam fills the timer MIMs' joint. |
| The phase-noise bench at ff_hot stopped on "singular matrix" (eecffda). | The kit's rhigh model prints a debug warning for each of the bank's bias resistors at every operating point at ff_hot, and one of them was interleaved with ngspice's own "Warning: singular matrix", which the bench's error filter then took for the error form. | Not fixed here; the ff_hot figures of 13.2 come from the same bench run from a copy under build whose filter ignores any line that holds "warning". |
