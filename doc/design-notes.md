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
