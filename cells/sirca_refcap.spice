* =============================================================================
* sirca_refcap.spice  Reference decoupling, 20 pF of MIM
* =============================================================================

* 16 plates of 28.9 um square give 16 x 1.257 pF = 20.1 pF. Plates this size
* keep the series resistance of each plate and its via field low, so the
* reference droop after the 256-unit step recovers within one bit period.
.subckt sirca_refcap vref vssa
xc0  vref vssa cap_cmim w=28.9u l=28.9u
xc1  vref vssa cap_cmim w=28.9u l=28.9u
xc2  vref vssa cap_cmim w=28.9u l=28.9u
xc3  vref vssa cap_cmim w=28.9u l=28.9u
xc4  vref vssa cap_cmim w=28.9u l=28.9u
xc5  vref vssa cap_cmim w=28.9u l=28.9u
xc6  vref vssa cap_cmim w=28.9u l=28.9u
xc7  vref vssa cap_cmim w=28.9u l=28.9u
xc8  vref vssa cap_cmim w=28.9u l=28.9u
xc9  vref vssa cap_cmim w=28.9u l=28.9u
xc10 vref vssa cap_cmim w=28.9u l=28.9u
xc11 vref vssa cap_cmim w=28.9u l=28.9u
xc12 vref vssa cap_cmim w=28.9u l=28.9u
xc13 vref vssa cap_cmim w=28.9u l=28.9u
xc14 vref vssa cap_cmim w=28.9u l=28.9u
xc15 vref vssa cap_cmim w=28.9u l=28.9u
.ends sirca_refcap
