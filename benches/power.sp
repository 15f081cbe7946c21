Sirca power bench: the whole macro converting at 8 MS/s
* =============================================================================
* power.sp  Analog supply and reference power while converting
* =============================================================================

.include "$ROOT/benches/macro_fixture.spice"

* Inputs change every conversion, so the drivers switch both sides.
.param vin1 = 0.110256 vin2 = -0.551282 vin3 = 0.771795 vin4 = -0.330769
.param vin5 = 0.330769 vin6 = -0.771795 vin7 = 0.551282 vin8 = -0.110256

.control
save vdda#branch vrefs#branch v(valid) v(vdda) v(vref_source)
* Time-step control of the fixture
tran $&time_step 950n
meas tran tfirst when v(valid)=0.5 rise=2
meas tran tlast  when v(valid)=0.5 rise=6
meas tran analog    avg vdda#branch  from=$&tfirst to=$&tlast
meas tran reference avg vrefs#branch from=$&tfirst to=$&tlast
meas tran vdda_level avg v(vdda)        from=$&tfirst to=$&tlast
meas tran vref_level avg v(vref_source) from=$&tfirst to=$&tlast
echo "# analog reference vdda vref" > supplies.txt
echo "$&analog $&reference $&vdda_level $&vref_level" >> supplies.txt
.endc

.end
