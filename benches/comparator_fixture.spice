* =============================================================================
* comparator_fixture.spice  Comparator and bias with their drivers and loads
* =============================================================================

* The deck supplies clock_source and enable_source (logic levels, 100 ps
* edges) and source_p and source_n, the ideal input sources. rsource is the
* source resistance ahead of each plate.
.subckt comparator_fixture clock_source enable_source source_p source_n
+ dp dn rdy vbp vdda vdda_comparator vddd rsource=100

* -----------------------------------------------------------------------------
* Enable and clock from standard-cell buffers on vddd
* -----------------------------------------------------------------------------

renable  enable_source enable_in 100
xenable  bias_en enable_in vddd 0 sg13g2_buf_2
rclock   clock_source clock_in 100
xclock   cmp_clk clock_in vddd 0 sg13g2_buf_4

* -----------------------------------------------------------------------------
* Inputs, a DAC top plate each
* -----------------------------------------------------------------------------

rsourcep source_p inp {rsource}
rsourcen source_n inn {rsource}
xplatep  inp 0 cap_cmim w=40u l=40u
xplaten  inn 0 cap_cmim w=40u l=40u

* -----------------------------------------------------------------------------
* Blocks
* -----------------------------------------------------------------------------

xcomparator inp inn cmp_clk dp dn rdy vbp vdda_comparator 0 sirca_comparator
xbias       bias_en vbp vdda 0 sirca_bias

* -----------------------------------------------------------------------------
* Logic loads
* -----------------------------------------------------------------------------

xloaddp  dp_logic  dp  vddd 0 sg13g2_buf_1
xloaddn  dn_logic  dn  vddd 0 sg13g2_buf_1
xloadrdy rdy_logic rdy vddd 0 sg13g2_buf_1
.ends comparator_fixture
