* ---------------------------------------------------------------------------
* noise_core.spice : small core for the FM node tests
* ---------------------------------------------------------------------------
.subckt nowtune_core tp tn ct vtune mode b5 b4 b3 b2 b1 b0 en1 en0 ibias ibuf idiv
+ vdd vss vpark
xpair vdd vss tp tn ct ibias nowtune_pair
xbank tp tn b5 b0 vdd vss nowtune_bank
xvar  tp tn vtune mode vpark vdd vss nowtune_var
.ends nowtune_core

.subckt nowtune_pair vdd vss tp tn ct ibias
XMCROSS_P tp tn vdd vdd sg13_lv_pmos w=560u l=0.13u ng=280
XMCROSS_N tn tp vdd vdd sg13_lv_pmos w=560u l=0.13u ng=280
XMDIODE ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u
XMTAIL ct ibias vss vss sg13_lv_nmos w=144u l=0.5u ng=72
.ends

.subckt nowtune_bank tp tn b5 b0 vdd vss
XRREF ref vdd vss rhigh w=1u l=8.8u
xunit5[1] tp tn b5 ref vss nowtune_bank_unit
xunit5[0] tp tn b5 ref vss nowtune_bank_unit
xunit0 tp tn b0 ref vss nowtune_bank_unit
XCFIX tp tn cap_cmim w=27u l=27u
.ends

.subckt nowtune_bank_unit tp tn gate line vss
XCTOP sp tp cap_cmim w=8u l=8u
XCBOT sn tn cap_cmim w=8u l=8u
XMSWITCH sp gate sn vss sg13_lv_nmos w=12u l=0.13u ng=4
XRBIAS_P sp line vss rhigh w=0.5u l=34u
XRBIAS_N sn line vss rhigh w=0.5u l=34u
.ends

.subckt nowtune_var tp tn vtune mode vpark vdd vss
XCCOUPLE_P sd_p tp cap_cmim w=36u l=36u
XCCOUPLE_N sd_n tn cap_cmim w=36u l=36u
XMNARROW_P sd_p vtune sd_p vss sg13_lv_nmos w=150u l=0.5u
XMWIDE_P   sd_p ctrl_wide sd_p vss sg13_lv_nmos w=200u l=0.5u
XMNARROW_N sd_n vtune sd_n vss sg13_lv_nmos w=150u l=0.5u
XMWIDE_N   sd_n ctrl_wide sd_n vss sg13_lv_nmos w=200u l=0.5u
XRBIAS_P sd_p vbias vss rppd w=1u l=9.4u
XRBIAS_N vbias sd_n vss rppd w=1u l=9.4u
XMSWITCH ctrl_wide mode vtune vss sg13_lv_nmos w=2u l=0.13u
XMREP vdd vpark vbias vss sg13_lv_nmos w=28u l=0.5u ng=7
.ends
