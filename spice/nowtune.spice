* ---------------------------------------------------------------------------
* nowtune.spice : macro top, core with coil, buffer and prescaler
* ---------------------------------------------------------------------------

.subckt nowtune vdd vss ibias en1 en0 vtune mode b5 b4 b3 b2 b1 b0 lo_p lo_n fdiv
+ vpark

xcore  tp tn ct vtune mode b5 b4 b3 b2 b1 b0 en1 en0 ibias ibuf idiv vdd vss vpark
+ nowtune_core
xcoil  tp tn ct vss nowtune_coil
xbuf   tp tn lo_p lo_n vdd vss ibuf en0 nowtune_buf
xdiv   lo_p lo_n fdiv vdd vss idiv en0 nowtune_div4

* estimated wire loads of the chain; the core's come from its extraction
xwire_chain tp tn lo_p lo_n fdiv vss nowtune_wireload_chain

.ends nowtune
