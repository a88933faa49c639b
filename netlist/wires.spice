* ============================================================================
* wires.spice : estimated routing loads of the core
* ============================================================================
* Ideal capacitors to VSS, about 0.1 fF per um of metal-2 track, from the
* floorplan of the core. Kept out of core's own devices so that LVS of the
* drawn core sees none.

.subckt core_wires VSS INP INN O1 O2 GP OUT SNSP SNSN CASN CASP
cw_inp   INP   VSS  20f
cw_inn   INN   VSS  20f
cw_o1    O1    VSS  15f
cw_o2    O2    VSS  30f
cw_gp    GP    VSS  40f
cw_out   OUT   VSS  80f
cw_snsp  SNSP  VSS  10f
cw_snsn  SNSN  VSS  10f
* the cascode biases run from classab into the output array; their values
* are the drawn core's extracted capacitance, rounded
cw_casn  CASN  VSS  50f
cw_casp  CASP  VSS  60f
.ends core_wires
