* =============================================================================
* sirca_sampler.spice  Bootstrapped sampling switch pair
* =============================================================================

* sample high tracks. In hold each boost capacitor charges to vdda between
* boost and base. In track base follows the input and the transfer PMOS puts
* boost on the switch gate, which then sits at vin plus 0.97 vdda.
.subckt sirca_sampler vinp vinn topp topn sample vdda vssa

* -----------------------------------------------------------------------------
* Phase logic
* -----------------------------------------------------------------------------

* base_hold follows hold two gates late. At track end the gate falls and ctrl
* returns to boost before base is pulled down, since base pulled first drags
* ctrl with it and leaves the transfer PMOS fighting the gate pull-down.

* hold drives 17 um of gate in about 0.2 ns at ss_cold
xhn  hold        sample      vssa vssa sg13_lv_nmos w=1u   l=0.13u
xhp  hold        sample      vdda vdda sg13_lv_pmos w=2u   l=0.13u

* Delay stages
xln  sample_late hold        vssa vssa sg13_lv_nmos w=1u   l=0.13u
xlp  sample_late hold        vdda vdda sg13_lv_pmos w=2u   l=0.13u
xbn  base_hold   sample_late vssa vssa sg13_lv_nmos w=1u   l=0.13u
xbp  base_hold   sample_late vdda vdda sg13_lv_pmos w=2u   l=0.13u

* -----------------------------------------------------------------------------
* Positive side
* -----------------------------------------------------------------------------

* 9 um in 1.5 um fingers, 142 ohm at ss_cold and 150 ohm at ss and 85 C with
* a 0.94 V input, so the 2.4 pF plate settles to 0.1 LSB within 5 ns behind
* 50 ohm. The off switch and its dummy leak 13 nA at ff_hot, which holds the
* droop under 0.25 LSB, so the width has little room either way. Narrow
* fingers leak less for the same Ron, and minimum L leaks least in this kit.
xswp  topp   gatep  vinp   vssa   sg13_lv_nmos w=9u   l=0.13u ng=6

* Dummy, always off, the size of the switch: leaks onto topp what the
* negative switch leaks onto topn
xdmp  topp   vssa   vinn   vssa   sg13_lv_nmos w=9u   l=0.13u ng=6

* 2.0 pF against about 60 fF on the gate node
xcbp  boostp basep  cap_cmim w=36.5u l=36.5u

* Base pull-down, wide enough to hold base within 0.12 V of ground while the
* gate node charges from the boost capacitor
xbdp  basep  base_hold vssa vssa  sg13_lv_nmos w=4u   l=0.13u ng=2

* Recharges the boost capacitor within 50 ns of track end
xchp  boostp gatep  vdda   boostp sg13_lv_pmos w=1u   l=0.13u

* Base to the input within 0.3 ns
xbgp  basep  gatep  vinp   vssa   sg13_lv_nmos w=2u   l=0.13u

* Transfer PMOS, charges the gate node in about 0.15 ns
xtgp  gatep  ctrlp  boostp boostp sg13_lv_pmos w=4u   l=0.13u ng=2

* Transfer PMOS gate: boost in hold, base in track
xctp  ctrlp  gatep  boostp boostp sg13_lv_pmos w=1u   l=0.13u
xcsp  ctrlp  sample basep  vssa   sg13_lv_nmos w=2u   l=0.13u
xcgp  ctrlp  gatep  basep  vssa   sg13_lv_nmos w=0.5u l=0.13u

* Lifts ctrl to vdda less a threshold in hold. Without it, a gate left partly
* high at track end keeps the transfer PMOS on, and the pull-down drains the
* boost capacitor for tens of ns at ss_cold.
xrsp  ctrlp  hold   vdda   vssa   sg13_lv_nmos w=0.3u l=0.13u

* Gate pull-down, strong enough to win over the transfer PMOS until ctrl
* returns. The upper device, gate at vdda, keeps vin plus vdda off the lower
* one, and gmid sits at vdda in track so that the upper device sees only vin.
xgcp  gatep  vdda   gmidp  vssa   sg13_lv_nmos w=6u   l=0.13u ng=2
xgdp  gmidp  hold   vssa   vssa   sg13_lv_nmos w=6u   l=0.13u ng=2
xgup  gmidp  hold   vdda   vdda   sg13_lv_pmos w=0.5u l=0.13u

* Wire loads
xwgp  gatep  vssa cparasitic c=5f
xwbp  boostp vssa cparasitic c=3f
xwsp  basep  vssa cparasitic c=8f
xwcp  ctrlp  vssa cparasitic c=1f

* -----------------------------------------------------------------------------
* Negative side
* -----------------------------------------------------------------------------

xswn  topn   gaten  vinn   vssa   sg13_lv_nmos w=9u   l=0.13u ng=6
xdmn  topn   vssa   vinp   vssa   sg13_lv_nmos w=9u   l=0.13u ng=6
xcbn  boostn basen  cap_cmim w=36.5u l=36.5u
xbdn  basen  base_hold vssa vssa  sg13_lv_nmos w=4u   l=0.13u ng=2
xchn  boostn gaten  vdda   boostn sg13_lv_pmos w=1u   l=0.13u
xbgn  basen  gaten  vinn   vssa   sg13_lv_nmos w=2u   l=0.13u
xtgn  gaten  ctrln  boostn boostn sg13_lv_pmos w=4u   l=0.13u ng=2
xctn  ctrln  gaten  boostn boostn sg13_lv_pmos w=1u   l=0.13u
xcsn  ctrln  sample basen  vssa   sg13_lv_nmos w=2u   l=0.13u
xcgn  ctrln  gaten  basen  vssa   sg13_lv_nmos w=0.5u l=0.13u
xrsn  ctrln  hold   vdda   vssa   sg13_lv_nmos w=0.3u l=0.13u
xgcn  gaten  vdda   gmidn  vssa   sg13_lv_nmos w=6u   l=0.13u ng=2
xgdn  gmidn  hold   vssa   vssa   sg13_lv_nmos w=6u   l=0.13u ng=2
xgun  gmidn  hold   vdda   vdda   sg13_lv_pmos w=0.5u l=0.13u
xwgn  gaten  vssa cparasitic c=5f
xwbn  boostn vssa cparasitic c=3f
xwsn  basen  vssa cparasitic c=8f
xwcn  ctrln  vssa cparasitic c=1f

.ends sirca_sampler
