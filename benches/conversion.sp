Sirca conversion bench: eight DC inputs through the whole macro
* =============================================================================
* conversion.sp  Transfer of eight DC inputs at code centres
* =============================================================================

.include "$ROOT/benches/macro_fixture.spice"

* Inputs at code centres, (2k - 9) x 64.5 LSB of 1.0 V / 585
.param vin1 = -0.771795 vin2 = -0.551282 vin3 = -0.330769 vin4 = -0.110256
.param vin5 =  0.110256 vin6 =  0.330769 vin7 =  0.551282 vin8 =  0.771795

.control
setcs benches = "$ROOT/benches"
save v(xmacro.sample) v(valid) v(vinp_source) v(vinn_source)
+    v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7) v(data8) v(data9)
* Time-step control of the fixture
tran $&time_step 1.16u
let conversions = 8
source $benches/read_codes.ngspice
.endc

.end
