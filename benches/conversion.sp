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
* Truncation tolerance 70 at reltol 1e-4 gives the time steps of ngspice's
* own default (7 at 1e-3), where XSPICE devices would force 1. Newton keeps
* reltol 1e-4, which the charge on the floating top plates needs.
set xtrtol=70
tran 50p 1.16u
let conversions = 8
source $benches/read_codes.ngspice
.endc

.end
