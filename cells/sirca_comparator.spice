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
* gate settles within 0.2 ns and the diode current stays within 8% of its DC
* value at every corner. Its 150 fF was set by measuring the net charge into
* vbp with the clock running.
xgateoff   tail_gate cmp_clk vdda vdda sg13_lv_pmos w=2u   l=0.13u
xgateonn   tail_gate cmp_clk vbp  vssa sg13_lv_nmos w=2u   l=0.13u
xgateonp   tail_gate clock_b vbp  vdda sg13_lv_pmos w=2u   l=0.13u
xbalanceoff balance  clock_b vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xbalanceon balance   cmp_clk tail_gate vssa sg13_lv_nmos w=2u l=0.13u
xbalance   balance vssa cap_cmim w=10u l=10u

* -----------------------------------------------------------------------------
* Tail and input pair
* -----------------------------------------------------------------------------

* L = 0.5 um against the 0.13 um bias diode: the longer device gains current
* where thresholds are high, so the tail gives 150, 185 and 220 uA at ss_cold,
* tt and ff_hot instead of the bias current's 1 : 3.5 spread. Fast corners then
* integrate long enough for the noise budget and ss_cold keeps its speed.
xtail      tail tail_gate vdda vdda sg13_lv_pmos w=20u l=0.5u ng=4

* Wells on the tail node. L = 0.3 um has the lowest threshold at ss_cold per
* unit of gate capacitance, which sets the speed at 0.5 V common mode.
xinputp    integrate_p inp tail tail sg13_lv_pmos w=20u l=0.3u ng=5
xinputn    integrate_n inn tail tail sg13_lv_pmos w=20u l=0.3u ng=5

* -----------------------------------------------------------------------------
* Integrating capacitance
* -----------------------------------------------------------------------------

* PMOS capacitors to vdda: inverted, about 40 fF, while an integrating node is
* below vdda - |Vtp| and depleted above it. The integration phase therefore
* lasts long enough for the noise budget, while the climb to vdda that
* regeneration needs at ss_cold sees little of it.
xintcp     vdda integrate_p vdda vdda sg13_lv_pmos w=2.5u l=2u
xintcn     vdda integrate_n vdda vdda sg13_lv_pmos w=2.5u l=2u

* -----------------------------------------------------------------------------
* Regenerative latch
* -----------------------------------------------------------------------------

* Vtn + |Vtp| is close to 1.08 V at ss_cold, so the latch is kept small and
* short: its own capacitance, not its strength, sets the regeneration time.
* The PMOS sit in the pair's well, where the body effect holds them off while
* the integrating nodes are low and vanishes once these reach the tail node.
xlatchpp   latch_p latch_n integrate_n tail sg13_lv_pmos w=2u   l=0.13u
xlatchpn   latch_n latch_p integrate_p tail sg13_lv_pmos w=2u   l=0.13u
xlatchnp   latch_p latch_n vssa vssa sg13_lv_nmos w=0.7u l=0.4u
xlatchnn   latch_n latch_p vssa vssa sg13_lv_nmos w=0.7u l=0.4u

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
* comparator memory of the previous strobe. The inverter threshold sits above
* the 0.5 V common-mode plateau that the latch nodes reach at ss_cold.
xsensepp   sense_p latch_p vdda vdda sg13_lv_pmos w=1u   l=0.13u
xsensepn   sense_p latch_p vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xsensenp   sense_n latch_n vdda vdda sg13_lv_pmos w=1u   l=0.13u
xsensenn   sense_n latch_n vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xsetpp     set_p sense_p vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xsetpn     set_p sense_p vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xsetnp     set_n sense_n vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xsetnn     set_n sense_n vssa vssa sg13_lv_nmos w=0.3u l=0.13u

* hold_n = NOR(set_p, hold_p), hold_p = NOR(set_n, hold_n)
xholdnp1   hold_n_stack set_p  vdda vdda sg13_lv_pmos w=1u l=0.13u
xholdnp2   hold_n hold_p hold_n_stack vdda sg13_lv_pmos w=1u l=0.13u
xholdnn1   hold_n set_p  vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xholdnn2   hold_n hold_p vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xholdpp1   hold_p_stack set_n  vdda vdda sg13_lv_pmos w=1u l=0.13u
xholdpp2   hold_p hold_n hold_p_stack vdda sg13_lv_pmos w=1u l=0.13u
xholdpn1   hold_p set_n  vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xholdpn2   hold_p hold_n vssa vssa sg13_lv_nmos w=0.3u l=0.13u

xdpp       dp hold_n vdda vdda sg13_lv_pmos w=1u   l=0.13u
xdpn       dp hold_n vssa vssa sg13_lv_nmos w=0.5u l=0.13u
xdnp       dn hold_p vdda vdda sg13_lv_pmos w=1u   l=0.13u
xdnn       dn hold_p vssa vssa sg13_lv_nmos w=0.5u l=0.13u

* -----------------------------------------------------------------------------
* Ready
* -----------------------------------------------------------------------------

* ready = NAND(sense_p, sense_n). Two inverters follow so that rdy has as many
* stages as dp and rises no earlier.
xreadyp1   ready sense_p vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xreadyp2   ready sense_n vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xreadyn1   ready sense_p ready_stack vssa sg13_lv_nmos w=0.6u l=0.13u
xreadyn2   ready_stack sense_n vssa vssa sg13_lv_nmos w=0.6u l=0.13u
xreadybp   ready_b ready vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xreadybn   ready_b ready vssa vssa sg13_lv_nmos w=0.3u l=0.13u
xrdyp      rdy ready_b vdda vdda sg13_lv_pmos w=1u   l=0.13u
xrdyn      rdy ready_b vssa vssa sg13_lv_nmos w=0.5u l=0.13u

* -----------------------------------------------------------------------------
* Wire and well loads
* -----------------------------------------------------------------------------

* The tail node carries the n-well of the pair and latch PMOS, about 110 um2
* and 45 um of edge.
xwtail     tail        vssa cparasitic c=28f
xwintp     integrate_p vssa cparasitic c=3f
xwintn     integrate_n vssa cparasitic c=3f
xwlatp     latch_p     vssa cparasitic c=2f
xwlatn     latch_n     vssa cparasitic c=2f
xwgate     tail_gate   vssa cparasitic c=3f
.ends sirca_comparator
