Sirca boundary bench: inputs whose early decisions sit near a tier bound
* =============================================================================
* boundary.sp  Conversions that expose a slow early decision
* =============================================================================

.include "$ROOT/benches/macro_fixture.spice"

* Residues of 61 to 67 LSB at decisions 1 to 3 are repaired by redundancy even
* after a wrong decision, and those of 190 LSB and more are easy. These inputs
* leave residues of 80 to 130 LSB there, where an unresolved decision taken as
* 0 moves the code by 18 LSB or more.
.param vin1 = 0.154701 vin2 = -0.154701 vin3 = 0.137607 vin4 = -0.137607
.param vin5 = 0.575214 vin6 = -0.575214 vin7 = 0.794017 vin8 = -0.794017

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
