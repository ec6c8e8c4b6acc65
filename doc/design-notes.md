# nowtune Design Notes

Each design failure met while building the macro is listed here with its
cause and its fix. Figures name the run that gave them. Every figure below
is from the schematic with estimated wire loads unless it says otherwise.

## 1 Varactor Branch

The varactor is an sg13_lv NMOS device used as a capacitor. Its gate is
AC-coupled to the tank through cap_cmim and biased at 0.92 vdd (about 1.1 V)
through kit resistors, and its source, drain and bulk side forms the control
plate on vtune. Over vtune 0 to 1.2 V the device runs on the branch from
strong inversion (vtune low, capacitance high) towards depletion (vtune high,
capacitance low), so the frequency rises with vtune. The gate bias is chosen
so that the capacitance minimum, where the swing-averaged curve folds, lies
above vtune = 1.2 V at ss_cold.

The PMOS accumulation branch that the specification names cannot be used.
The p+ gate's flat band lies about 0.89 V above the n-well, and the tank
common mode (0.45 to 0.7 V) cannot reach it, so with the gates on the tank
the curve folds inside the tuning range. The swing-averaged C-V bench
(`benches/cv.sp`, run with `signoff sim sweeps/sweeps.toml cv`) gives the
curve in both modes at each corner. The wide-mode tuning curve of the whole
macro keeps one slope sign over 0 to 1.2 V at codes 0, 32 and 63 in the
`kvco` bench (figure `slope_sign_changes`).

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
them. The reference is the 146 kohm divider that the first cut's review also
found too slow for a code step, so the fix is the same lower line impedance,
and the item stays open in the pending list. The error reads the band's top
low, which is the safe side for coverage_high.

A waveform of code 63 at 0 V (coverage, tt, -40 C, 1.14 V) was read behind
the figure: the differential swing is 1.47 Vpp at 3 ns and 1.50 Vpp at 9 ns,
then falls slowly to 1.485 Vpp at 30 ns, and the frequency over 10 to 20 ns
and over 20 to 30 ns differs by 0.007 %.
