Sirca sleep bench: the whole macro asleep
* =============================================================================
* sleep.sp  Power-down current from the analog supply and reference
* =============================================================================

.include "$ROOT/benches/macro_fixture.spice"

* The macro first sleeps with the clock running. It then converts, and en
* falls with the clock stopped together in the middle of the second
* conversion. Each current is averaged over 200 ns, the second once the macro
* has been asleep for 400 ns.
.param ten   = 400n
.param toff  = 666.666n
.param tstop = 666.666n
.param vin1 = 0.771795 vin2 = 0.771795 vin3 = 0.771795 vin4 = 0.771795
.param vin5 = 0.771795 vin6 = 0.771795 vin7 = 0.771795 vin8 = 0.771795

.control
save vdda#branch vrefs#branch
* Time-step control of the fixture
tran $&time_step 1267n

* Mean branch currents of each case, for the post script
echo "# case analog reference" > currents.txt
meas tran analog    avg vdda#branch  from=200n to=400n
meas tran reference avg vrefs#branch from=200n to=400n
echo "idle $&analog $&reference" >> currents.txt
meas tran analog    avg vdda#branch  from=1067n to=1267n
meas tran reference avg vrefs#branch from=1067n to=1267n
echo "stopped $&analog $&reference" >> currents.txt
.endc

.end
