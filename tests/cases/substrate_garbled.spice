* =============================================================================
* substrate_garbled.spice  Extraction cut short in a capacitor line
* =============================================================================

.subckt unit_row topp botp0 vssa
X0 topp botp0 cap_cmim l=1.6u w=1.6u
Cw0 botp0
