* ---------------------------------------------------------------------------
* wireload_core.spice : estimated wire and MIM bottom-plate loads of the core
* ---------------------------------------------------------------------------
* The estimate made before the core was drawn, kept as it was: extract_match
* compares the extraction with the schematic carrying these loads. The MIM
* sizes below are those of that time (the drawn core has 27 x 27 um centring
* and 36 x 36 um coupling MIMs). Metal5 to substrate is 7.1 aF/um2 and
* 27.5 aF/um of edge (kit extraction deck); the MIM bottom plate is Metal5 and
* overhangs the MIM by 0.6 um, and every MIM has its bottom plate on tp or tn.

.subckt nowtune_wireload_core tp tn ct vss

* MIM bottom plates, per side
* bank 63 units of 8x8 um: 0.60 fF area + 1.0 fF edge each, edge 70 % open in the array
Cmim_bank_p  tp vss 82f
Cmim_bank_n  tn vss 82f
* centring MIM 31x31 um: 7.4 fF area + 3.5 fF edge
Cmim_fix_p   tp vss 11f
Cmim_fix_n   tn vss 11f
* varactor coupling MIM 40x40 um: 12.1 fF area + 4.5 fF edge
Cmim_var_p   tp vss 17f
Cmim_var_n   tn vss 17f

* tank wiring
* bus across the core, 2 x 150 um of 3 um Metal5 per side: 6.4 fF area + 8.3 fF edge
Cbus_p       tp vss 15f
Cbus_n       tn vss 15f
* cross-coupled gate and drain straps, Metal1 to Metal3, about 60 um per side
Cstrap_p     tp vss 10f
Cstrap_n     tn vss 10f
* side-by-side run of the two buses, 150 um at 2 um spacing
Cbus_pn      tp tn 5f

* centre tap to the tail, 100 um of 3 um Metal5
Cct          ct vss 5f

.ends nowtune_wireload_core
