Sirca operating point bench: the whole-macro fixture at one input
* =============================================================================
* operating_point.sp  Operating point of the whole-macro fixture
* =============================================================================

.include "$ROOT/benches/macro_fixture.spice"

* One input on all eight conversions, which scripts/operating_point.tcl sets
.param vin  = 0
.param vin1 = {vin} vin2 = {vin} vin3 = {vin} vin4 = {vin}
.param vin5 = {vin} vin6 = {vin} vin7 = {vin} vin8 = {vin}

.control
save v(vdda) v(xmacro.xcore.topp) v(xmacro.xcore.topn) v(xmacro.dp) v(xmacro.dn)
* The fixture's time-step control, as in every whole-macro deck whose
* transient starts from this operating point. 3 ns covers the supply ramp.
tran $&time_step 3n
meas tran supply_end find v(vdda) at=3n
meas tran topp_end   find v(xmacro.xcore.topp) at=3n
meas tran topn_end   find v(xmacro.xcore.topn) at=3n
meas tran dp_end     find v(xmacro.dp) at=3n
meas tran dn_end     find v(xmacro.dn) at=3n
echo "operating point run ended"
.endc

.end
