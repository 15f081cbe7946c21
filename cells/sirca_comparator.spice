* =============================================================================
* sirca_comparator.spice  PMOS-input StrongARM comparator with NOR latch
* =============================================================================

.subckt sirca_comparator inp inn cmp_clk dp dn rdy vbp vdda vssa

* -----------------------------------------------------------------------------
* Clock
* -----------------------------------------------------------------------------

xclockp    clock_b cmp_clk vdda vdda sg13_lv_pmos w=1u   l=0.13u
xclockn    clock_b cmp_clk vssa vssa sg13_lv_nmos w=0.5u l=0.13u

* -----------------------------------------------------------------------------
* Tail gate switch
* -----------------------------------------------------------------------------

* The gate goes to vdda in reset and to vbp in evaluation. Pulling it down
* each strobe would push 30 to 55 fC into vbp and cut the bias diode current
* to a fifth at ss_cold. The balance capacitor, emptied to vssa in reset, is
* shared onto the gate at the clock edge and takes that charge back, so the
* diode current stays within 8% of its DC value at every corner. Its 150 fF
* was set by measuring the net charge into vbp with the clock running.
xgateoff   tail_gate cmp_clk vdda vdda sg13_lv_pmos w=2u   l=0.13u
xgateonn   tail_gate cmp_clk vbp  vssa sg13_lv_nmos w=2u   l=0.13u
xgateonp   tail_gate clock_b vbp  vdda sg13_lv_pmos w=2u   l=0.13u
* 0.5 um is the narrowest finger whose gate contact clears its drain contact.
xbalanceoff balance  clock_b vssa vssa sg13_lv_nmos w=0.5u l=0.13u
* 6 um shares the charge within 0.14 ns at ss_cold, against 0.24 ns at 2 um,
* and the pair conducts 0.1 ns sooner. 10 um undershoots and is slower again.
xbalanceon balance   cmp_clk tail_gate vssa sg13_lv_nmos w=6u l=0.13u
xbalance   balance vssa cap_cmim w=10u l=10u

* -----------------------------------------------------------------------------
* Tail and input pair
* -----------------------------------------------------------------------------

* L = 0.4 um against the 0.13 um bias diode: the longer device gains current
* where thresholds are high, which narrows the bias current's 1 : 3.5 spread
* over the corners, so fast corners integrate long enough for the noise
* budget. 0.4 rather than 0.5 um resolves 50 mV 0.28 ns sooner at ss_cold,
* which holds 3 ns there with the n-wells added (Design failures, 2.8, 3.8).
xtail      tail tail_gate vdda vdda sg13_lv_pmos w=20u l=0.4u ng=4

* Wells on the tail node. L = 0.3 um has the lowest threshold at ss_cold per
* unit of gate capacitance, which sets the speed at 0.5 V common mode. At
* ss_cold the pair, not the tail, limits the current, and 32 um rather than
* 24 resolves 50 mV 0.08 ns sooner, which pays for the wider latch PMOS.
* Eight 4 um fingers, drawn as pairs that share their drain, halve the
* drain diffusion on the integrating nodes.
xinputp    integrate_p inp tail tail sg13_lv_pmos w=32u l=0.3u ng=8
xinputn    integrate_n inn tail tail sg13_lv_pmos w=32u l=0.3u ng=8
* A dummy finger at each end of the pair, every terminal on the tail node
xdummyl    tail tail tail tail sg13_lv_pmos w=4u l=0.3u
xdummyr    tail tail tail tail sg13_lv_pmos w=4u l=0.3u

* -----------------------------------------------------------------------------
* Integrating capacitance
* -----------------------------------------------------------------------------

* PMOS capacitors to vdda: inverted, about 60 fF, while an integrating node is
* below vdda - |Vtp| and depleted above it. The integration phase therefore
* lasts long enough for the offset and noise budgets, while the climb to vdda
* that regeneration needs at ss_cold sees little of it.
xintcp     vdda integrate_p vdda vdda sg13_lv_pmos w=2.5u l=2u
xintcn     vdda integrate_n vdda vdda sg13_lv_pmos w=2.5u l=2u

* -----------------------------------------------------------------------------
* Regenerative latch
* -----------------------------------------------------------------------------

* Vtn + |Vtp| is close to 1.08 V at ss_cold, so the latch PMOS are kept
* short: their capacitance, not their strength, sets the regeneration time.
* The PMOS sit in the pair's well, where the body effect holds them off while
* the integrating nodes are low and vanishes once these reach the tail node.
* At ff_hot the pair is in triode by the time the latch nodes part, so the
* latch PMOS mismatch reaches the input with a gain of only about 1.7 and
* sets most of the offset, at ss_cold as well. 5 um rather than 2.5 lowers
* the offset sigma at ff_hot by a sixth for 0.07 ns at ss_cold, and 7.5 um
* is slower and worse at both corners. A longer latch PMOS moves offset from
* ss_cold to ff_hot: 0.2 um rather than 0.17 gives 4.22 and 4.32 mV at
* ss_cold and ff_hot on the extraction against 5.07 and 3.70 mV, both
* corners about equally below 5 mV, for 0.03 ns at ss_cold.
xlatchpp   latch_p latch_n integrate_n tail sg13_lv_pmos w=5u l=0.2u  ng=4
xlatchpn   latch_n latch_p integrate_p tail sg13_lv_pmos w=5u l=0.2u  ng=4
* 1.5 um NMOS resolve 1 LSB at ss_cold 0.37 ns sooner than 0.5 um, and
* 50 mV no later. With 0.5 um, inputs within about 1 uV of the offset
* did not resolve within the half period at ss_cold, and a sixth of the
* offset searches there failed. Their mismatch stays far below the PMOS
* terms.
xlatchnp   latch_p latch_n vssa vssa sg13_lv_nmos w=1.5u l=0.4u
xlatchnn   latch_n latch_p vssa vssa sg13_lv_nmos w=1.5u l=0.4u

* -----------------------------------------------------------------------------
* Reset
* -----------------------------------------------------------------------------

xresetip   integrate_p clock_b vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xresetin   integrate_n clock_b vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xresetlp   latch_p     clock_b vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xresetln   latch_n     clock_b vssa vssa sg13_lv_nmos w=0.5u l=0.13u

* -----------------------------------------------------------------------------
* Output latch
* -----------------------------------------------------------------------------

* An inverter buffers each latch node. A NOR gate loading the node directly
* presents a capacitance that depends on the stored decision, which gave the
* comparator memory of the previous strobe. The inverter threshold, 0.55 V at
* ss_cold, sits above the 0.4 V common-mode plateau that the latch nodes reach
* there.
xsensepp   sense_p latch_p vdda vdda sg13_lv_pmos w=1.5u l=0.13u
xsensepn   sense_p latch_p vssa vssa sg13_lv_nmos w=0.6u l=0.13u
xsensenp   sense_n latch_n vdda vdda sg13_lv_pmos w=1.5u l=0.13u
xsensenn   sense_n latch_n vssa vssa sg13_lv_nmos w=0.6u l=0.13u
* The set inverters drive the latch and the ready gate, four gates in all.
* The PMOS, which lifts set on a decision, is twice the first cut, and the
* NMOS only clears set in reset.
xsetpp     set_p sense_p vdda vdda sg13_lv_pmos w=3u   l=0.13u
xsetpn     set_p sense_p vssa vssa sg13_lv_nmos w=0.6u l=0.13u
xsetnp     set_n sense_n vdda vdda sg13_lv_pmos w=3u   l=0.13u
xsetnn     set_n sense_n vssa vssa sg13_lv_nmos w=0.6u l=0.13u

* NOR latch whose halves clear from the opposite sense node rather than from
* each other: dp = set_p + dp.sense_n, dn = set_n + dn.sense_p. Both outputs
* therefore move together, one gate after the set signals, where the
* cross-coupled form moved the losing output two gates later. The latch holds
* the decision through reset, while set_p and set_n are low. Offset never
* sees the gates after the sense inverters, so they are sized for speed: the
* NMOS on set, which pulls the winning half low, is four times the first
* cut, and the rest twice.
xkeeppp1   keep_p_stack set_p   vdda         vdda sg13_lv_pmos w=3u   l=0.13u
xkeeppp2   keep_p_b     dp      keep_p_stack vdda sg13_lv_pmos w=3u   l=0.13u
xkeeppp3   keep_p_b     sense_n keep_p_stack vdda sg13_lv_pmos w=3u   l=0.13u
xkeeppn1   keep_p_b     set_p   vssa         vssa sg13_lv_nmos w=2u   l=0.13u
xkeeppn2   keep_p_b     dp      keep_p_mid   vssa sg13_lv_nmos w=1u   l=0.13u
xkeeppn3   keep_p_mid   sense_n vssa         vssa sg13_lv_nmos w=1u   l=0.13u
xkeepnp1   keep_n_stack set_n   vdda         vdda sg13_lv_pmos w=3u   l=0.13u
xkeepnp2   keep_n_b     dn      keep_n_stack vdda sg13_lv_pmos w=3u   l=0.13u
xkeepnp3   keep_n_b     sense_p keep_n_stack vdda sg13_lv_pmos w=3u   l=0.13u
xkeepnn1   keep_n_b     set_n   vssa         vssa sg13_lv_nmos w=2u   l=0.13u
xkeepnn2   keep_n_b     dn      keep_n_mid   vssa sg13_lv_nmos w=1u   l=0.13u
xkeepnn3   keep_n_mid   sense_p vssa         vssa sg13_lv_nmos w=1u   l=0.13u

* The outputs drive a standard-cell input, the latch and the ready gate. The
* PMOS lifts the winning output, 2.5 times the first cut.
xdpp       dp keep_p_b vdda vdda sg13_lv_pmos w=5u   l=0.13u
xdpn       dp keep_p_b vssa vssa sg13_lv_nmos w=2u   l=0.13u
xdnp       dn keep_n_b vdda vdda sg13_lv_pmos w=5u   l=0.13u
xdnn       dn keep_n_b vssa vssa sg13_lv_nmos w=2u   l=0.13u

* -----------------------------------------------------------------------------
* Ready
* -----------------------------------------------------------------------------

* rdy = set_p.dp + set_n.dn. The losing output falls from its sense node, a
* gate ahead of the set signal, so rdy rises two gates after the winning
* output and 0.1 ns after the losing one at ss_cold. Taken from the sense
* nodes alone, rdy rose up to 170 ps before a falling dp at ss_cold, and a
* register edge in that window would read the previous decision as
* resolved. Taken from keep_p_b and keep_n_b, it would need an OR-AND-invert
* gate of sense and keep nodes, which rises in the same gate as dp, so rdy
* keeps its two gates. The NMOS, which pull ready_b low on a decision, are
* four times the first cut, and the PMOS, which only lift it in reset, stay
* as drawn first. The rdy inverter is skewed the same way.
xreadyp1   ready_stack set_p vdda        vdda sg13_lv_pmos w=1.2u l=0.13u
xreadyp2   ready_stack dp    vdda        vdda sg13_lv_pmos w=1.2u l=0.13u
xreadyp3   ready_b     set_n ready_stack vdda sg13_lv_pmos w=1.2u l=0.13u
xreadyp4   ready_b     dn    ready_stack vdda sg13_lv_pmos w=1.2u l=0.13u
xreadyn1   ready_b     set_p ready_p     vssa sg13_lv_nmos w=2.4u l=0.13u
xreadyn2   ready_p     dp    vssa        vssa sg13_lv_nmos w=2.4u l=0.13u
xreadyn3   ready_b     set_n ready_n     vssa sg13_lv_nmos w=2.4u l=0.13u
xreadyn4   ready_n     dn    vssa        vssa sg13_lv_nmos w=2.4u l=0.13u
xrdyp      rdy ready_b vdda vdda sg13_lv_pmos w=3u   l=0.13u
xrdyn      rdy ready_b vssa vssa sg13_lv_nmos w=0.5u l=0.13u

.ends sirca_comparator
