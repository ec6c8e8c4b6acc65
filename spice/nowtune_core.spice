* ---------------------------------------------------------------------------
* nowtune_core.spice : pair, bank and varactor of the drawn core
* ---------------------------------------------------------------------------

.subckt nowtune_core tp tn ct vtune mode b5 b4 b3 b2 b1 b0 en1 en0 ibias ibuf idiv
+ vdd vss vpark

xpair vdd vss tp tn ct ibias en1 en0 ibuf idiv ivar iref nowtune_pair
xbank tp tn b5 b4 b3 b2 b1 b0 en0 iref vdd vss nowtune_bank
xvar  tp tn vtune mode vpark ivar en0 vdd vss nowtune_var

.ends nowtune_core
