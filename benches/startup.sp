Sirca startup bench: bias start-up from sleep and from a discharged state
* =============================================================================
* startup.sp  Bias settling after enable, from two starting states
* =============================================================================

.include "$ROOT/cells/sirca_bias.spice"
.include "$ROOT/cells/sirca_comparator.spice"
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include "$ROOT/benches/comparator_fixture.spice"

.param tedge  = 100p
.param tsleep = 40n

* -----------------------------------------------------------------------------
* Supplies, clock and inputs
* -----------------------------------------------------------------------------

* The clock stays low, as it does until the first strobe, so each comparator
* loads vbp with its tail gate switch in reset.
vdda    vdda 0 {vdd}
vddc    vdda_comparator 0 {vdd}
vddd    vddd 0 {vdd}
vclock  clock_source 0 0
vsourcep source_p 0 0.26
vsourcen source_n 0 0.24

* -----------------------------------------------------------------------------
* Start from sleep
* -----------------------------------------------------------------------------

* bias_en is low at the operating point and for 40 ns after, so this copy
* starts from its sleep state: vbp held at vdda and no current in any branch.
vensleep enable_sleep 0 pwl(0 0 {tsleep} 0 {tsleep+tedge} {vdd})
xsleep  clock_source enable_sleep source_p source_n dp_sleep dn_sleep rdy_sleep
+       vbp_sleep vdda vdda_comparator vddd comparator_fixture

* -----------------------------------------------------------------------------
* Start from a discharged state
* -----------------------------------------------------------------------------

* .ic holds vbp and every inner node of the bias at 0 V for the operating
* point, and bias_en rises at once. Until it crosses, the sleep pull-up lifts
* vbp by some 50 mV.
venempty enable_empty 0 pwl(0 0 {tedge} {vdd})
xempty  clock_source enable_empty source_p source_n dp_empty dn_empty rdy_empty
+       vbp_empty vdda vdda_comparator vddd comparator_fixture

.ic v(vbp_empty)=0 v(xempty.xbias.core_gate)=0 v(xempty.xbias.bias_n)=0
+   v(xempty.xbias.core_drain)=0 v(xempty.xbias.source)=0
+   v(xempty.xbias.output_drain)=0 v(xempty.xbias.kick_sense)=0

* -----------------------------------------------------------------------------
* Records
* -----------------------------------------------------------------------------

* The current of the beta multiplier's unit NMOS goes to one file a start,
* and enable.txt gives the time at which each bias_en crosses half supply.
* The bench's post script takes the later settling of the two.
.csparam vhalf = {vdd/2}

.control
save v(xsleep.bias_en) v(xempty.bias_en)
save @n.xsleep.xbias.xunit.nsg13_lv_nmos[ids] @n.xempty.xbias.xunit.nsg13_lv_nmos[ids]
tran 20p 450n 0 20p
meas tran enable_sleep when v(xsleep.bias_en)=$&vhalf rise=1
meas tran enable_empty when v(xempty.bias_en)=$&vhalf rise=1
let current_sleep = @n.xsleep.xbias.xunit.nsg13_lv_nmos[ids]
let current_empty = @n.xempty.xbias.xunit.nsg13_lv_nmos[ids]
wrdata start_sleep.txt current_sleep
wrdata start_empty.txt current_empty
echo "sleep $&enable_sleep" > enable.txt
echo "empty $&enable_empty" >> enable.txt
.endc

.end
