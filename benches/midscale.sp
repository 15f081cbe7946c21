Sirca mid-scale bench: codes either side of mid-scale through the whole macro
* =============================================================================
* midscale.sp  DC inputs at mid-scale and at plus and minus 0.55 V
* =============================================================================

.include "$ROOT/benches/macro_fixture.spice"

* The ideal edges into codes 511, 512 and 513 of the ideal 1.0 V / 585 LSB,
* the middles of the brackets between the ideal centres of codes 510 to 513,
* then the conversion bench's inputs of plus and minus 0.55 V, which give the
* converter's own LSB. The command of the bench midscale sets the inputs of
* each halving and how many of them the run converts.
.param input1 = -0.001709
.param input2 =  0.000000
.param input3 =  0.001709
.param input4 = -0.551282
.param input5 =  0.551282
.param input6 =  0
.param input7 =  0
.param input8 =  0
.param vin1 = {input1} vin2 = {input2} vin3 = {input3} vin4 = {input4}
.param vin5 = {input5} vin6 = {input6} vin7 = {input7} vin8 = {input8}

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
