* ---------------------------------------------------------------------------
* noise_top.spice : macro level around the small core
* ---------------------------------------------------------------------------
.subckt nowtune vdd vss ibias en1 en0 vtune mode b5 b4 b3 b2 b1 b0 lo_p lo_n fdiv
+ vpark
xcore tp tn ct vtune mode b5 b4 b3 b2 b1 b0 en1 en0 ibias ibuf idiv vdd vss vpark
+ nowtune_core
.ends nowtune
xdut vdd 0 ibias en1 en0 vtune mode b5 b4 b3 b2 b1 b0 lo_p lo_n fdiv vpark nowtune
