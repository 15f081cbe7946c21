Sirca wakeup bench: first code after enable, from sleep
* =============================================================================
* wakeup.sp  Time to the first code and its error
* =============================================================================

.include "$ROOT/benches/macro_fixture.spice"

* One transient holds three wakeups from sleep, each with an outermost input
* held for every conversion, so the second code after an enable is the
* settled one. en rises 0.4 T after a clock edge first and 0.05 T before one
* next. The third wakeup drops en and stops the clock together in the middle
* of the first conversion, and starts both again 200 ns later, as a
* microcontroller may.
.param ten   = 20n
.param toff  = 395n
.param ton   = 424.6n
.param toff2 = 790n
.param ton2  = 820n
.param toff3 = 945n
.param tstop = 945n
.param ton3  = 1145n
.param tgo   = 1145n
.param tin2  = 400n
.param tin3  = 800n
.param vin1 =  0.771795 vin2 = -0.771795 vin3 = 0.771795 vin4 = 0.771795
.param vin5 =  0.771795 vin6 =  0.771795 vin7 = 0.771795 vin8 = 0.771795

.csparam vhalf   = {vdd/2}
.csparam tperiod = {tper}

.control
setcs benches = "$ROOT/benches"
set numdgt=12
save v(valid) v(en_source) v(xmacro.sample) v(xmacro.cmp_clk) v(xmacro.dp)
+    v(xmacro.xcore.topp) v(xmacro.xcore.topn)
+    v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9)
* Time-step control of the fixture
tran $&time_step 1525n
echo "# case enable first_code first settled first_decision first_residue settled_decision settled_residue" > wakeup.txt

let after = 0
source $benches/wake_codes.ngspice
echo "rising $&tenable $&tfirst $&first $&settled $&first_decision $&first_residue $&settled_decision $&settled_residue" >> wakeup.txt

let after = 400n
source $benches/wake_codes.ngspice
echo "falling $&tenable $&tfirst $&first $&settled $&first_decision $&first_residue $&settled_decision $&settled_residue" >> wakeup.txt

let after = 1100n
source $benches/wake_codes.ngspice
echo "stopped $&tenable $&tfirst $&first $&settled $&first_decision $&first_residue $&settled_decision $&settled_residue" >> wakeup.txt
.endc

.end
