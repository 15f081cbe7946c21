* =============================================================================
* sirca_bias.spice  Power-gated beta-multiplier bias for the comparator tail
* =============================================================================

.subckt sirca_bias bias_en vbp vdda vssa

* -----------------------------------------------------------------------------
* Enable
* -----------------------------------------------------------------------------

xenablep   enable_b bias_en vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xenablen   enable_b bias_en vssa vssa sg13_lv_nmos w=0.3u l=0.13u

* -----------------------------------------------------------------------------
* Beta multiplier
* -----------------------------------------------------------------------------

* 1 : 4 NMOS on 18 kohm of rppd, near weak inversion, about 3 uA a branch at
* tt. Eight NMOS gates share bias_n, so they are kept to 2 um2 each for a
* fast start.
xmirror1   core_gate core_gate vdda vdda sg13_lv_pmos w=2u l=1u
xmirror2   bias_n    core_gate vdda vdda sg13_lv_pmos w=2u l=1u
xunit      bias_n bias_n vssa vssa sg13_lv_nmos w=4u l=0.5u
xwide1     core_drain bias_n source vssa sg13_lv_nmos w=4u l=0.5u
xwide2     core_drain bias_n source vssa sg13_lv_nmos w=4u l=0.5u
xwide3     core_drain bias_n source vssa sg13_lv_nmos w=4u l=0.5u
xwide4     core_drain bias_n source vssa sg13_lv_nmos w=4u l=0.5u
xdegen     source vssa vssa rppd w=0.5u l=36u

* The series switch stacks two off devices in sleep. The wide NMOS alone leak
* 0.2 uA at ff_hot with vdda across them.
xcoreswitch core_gate bias_en core_drain vssa sg13_lv_nmos w=1u l=0.13u

* -----------------------------------------------------------------------------
* Output branch
* -----------------------------------------------------------------------------

* Twice the core current into the vbp diode, kept apart from the core so
* that the comparator's switching cannot pull the loop toward its zero-current
* point. The 0.3 um diode finger is the unit of the comparator tail.
xoutput1   output_drain bias_n vssa vssa sg13_lv_nmos w=4u l=0.5u
xoutput2   output_drain bias_n vssa vssa sg13_lv_nmos w=4u l=0.5u
xoutswitch vbp bias_en output_drain vssa sg13_lv_nmos w=1u l=0.13u
xdiode     vbp vbp vdda vdda sg13_lv_pmos w=0.3u l=0.13u

* 0.49 pF to vdda
xdecap     vdda vbp cap_cmim w=18u l=18u

* -----------------------------------------------------------------------------
* Sleep
* -----------------------------------------------------------------------------

xsleepcore core_gate bias_en  vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xsleepvbp  vbp       bias_en  vdda vdda sg13_lv_pmos w=1u   l=0.13u
xsleepn    bias_n    enable_b vssa vssa sg13_lv_nmos w=0.5u l=0.13u

* -----------------------------------------------------------------------------
* Start-up
* -----------------------------------------------------------------------------

* A weak PMOS (0.5 uA) lifts kick_sense while bias_n is low, and through two
* inverters kick drags core_gate down until the loop carries current. Half a
* unit NMOS then holds kick_sense low with two to four times the pull-up's
* current. The inverters keep the slow sense node off the 0.5 um kick device.
xkickenable kick_supply enable_b vdda vdda sg13_lv_pmos w=0.5u  l=0.13u
xkickweak  kick_sense vssa kick_supply vdda sg13_lv_pmos w=0.15u l=10u
xkicksense kick_sense bias_n   vssa vssa sg13_lv_nmos w=2u   l=0.5u
xkickoff   kick_sense enable_b vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xkickinvp  kick_b kick_sense vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xkickinvn  kick_b kick_sense vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xkickbufp  kick kick_b vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xkickbufn  kick kick_b vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xkick      core_gate kick vssa vssa sg13_lv_nmos w=0.5u l=0.13u
.ends sirca_bias
