* ============================================================================
* wires.spice : extracted wiring loads of the core
* ============================================================================
* Capacitors to VSS for the testbenches that stay on the schematic. Each
* value is the net's total wiring capacitance in Magic's extraction of the
* drawn core (make wiring), less the coupling between the two plates of a
* MIM capacitor on the net, which belongs to that capacitor: about 27 fF for
* each unit of Cc1 on O1, 79 fF for COY on O2, 79 fF for each half of CLS on GP,
* and those of Cc1, CCX and CD2 on OUT. O1, O2 and GP are from the core
* with damp_gp drawn, the others from the core before it. Rounded.

.subckt core_wires VSS INP INN O1 O2 GP OUT SNSP SNSN CASN CASP
cw_inp   INP   VSS  32f
cw_inn   INN   VSS  34f
cw_o1    O1    VSS  77f
cw_o2    O2    VSS  308f
cw_gp    GP    VSS  221f
cw_out   OUT   VSS  610f
cw_snsp  SNSP  VSS  22f
cw_snsn  SNSN  VSS  63f
cw_casn  CASN  VSS  41f
cw_casp  CASP  VSS  28f
.ends core_wires
