* =============================================================================
* substrate_untied.spice  Extracted units with no substrate contact
* =============================================================================

* Two units and a dummy, as signoff writes them
.subckt unit_row topp botp1 botp0 vref vssa
X0 topp botp1 cap_cmim l=1.6u w=1.6u
X1 topp botp0 cap_cmim l=1.6u w=1.6u
X2 vssa vssa cap_cmim l=1.6u w=1.6u
Cw0 botp0 topp 3.0575e-16
Cw1 botp0 untied_substrate 9.4266e-16
Cw2 botp1 vssa 2.9706e-16
Cw3 topp untied_substrate 1.26081e-14
Cw4 untied_substrate vssa 4.93091e-14
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends unit_row
