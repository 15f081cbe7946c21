* =============================================================================
* substrate_tied.spice  Extracted units with the substrate on vssa
* =============================================================================

* Two units and a dummy, as signoff writes them
.subckt unit_row topp botp1 botp0 vref vssa
X0 topp botp1 cap_cmim l=1.6u w=1.6u
X1 topp botp0 cap_cmim l=1.6u w=1.6u
X2 vssa vssa cap_cmim l=1.6u w=1.6u
Cw0 botp0 topp 3.0575e-16
Cw1 botp0 vssa 1.27430e-15
Cw2 botp1 vssa
+ 1.23079e-15
Cw3 topp vssa 4.46049e-14
Cw4 vref vssa 1.7720e-14
.ends unit_row
