* =============================================================================
* sirca_drivers.spice  Bottom-plate inverters, supplied from the reference
* =============================================================================

* -----------------------------------------------------------------------------
* One inverter
* -----------------------------------------------------------------------------

* The input swings to vddd while the PMOS source sits at vref, so a high ctl
* holds the PMOS off with 0.2 V to spare at typical and 0.08 V at ss_cold.
.subckt sirca_driver ctl bot vref vssa wn=0.3u wp=0.6u ngn=1 ngp=1
xn bot ctl vssa vssa sg13_lv_nmos w={wn} l=0.13u ng={ngn}
xp bot ctl vref vref sg13_lv_pmos w={wp} l=0.13u ng={ngp}
.ends sirca_driver

* -----------------------------------------------------------------------------
* Both sides
* -----------------------------------------------------------------------------

* NMOS widths give about 730 ohm um against the group's share of the array, so
* Ron times the switched capacitance stays near 0.2 ns at typical, a tenth of
* the settling window. Minimum L, since longer lv channels leak more here.
* Groups of 16 units and less sit at 0.3 um, where wire load dominates.
* PMOS are four times as wide, so a bottom plate held at vref bounces as
* little as one held at ground when the comparator's strobe kicks the top
* plates. At twice the width the side with more plates at vref moved 7 %
* more, and the plate difference moved by up to 0.9 mV in proportion to
* the sides' imbalance (Design failures, 7.1).
.subckt sirca_drivers ctl_p11 ctl_p10 ctl_p9 ctl_p8 ctl_p7 ctl_p6 ctl_p5 ctl_p4 ctl_p3 ctl_p2 ctl_p1 ctl_p0 ctl_n11 ctl_n10 ctl_n9 ctl_n8 ctl_n7 ctl_n6 ctl_n5 ctl_n4 ctl_n3 ctl_n2 ctl_n1 ctl_n0 botp11 botp10 botp9 botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 botn11 botn10 botn9 botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 vref vssa
xp11 ctl_p11 botp11 vref vssa sirca_driver wn=4u    wp=16u   ngn=4 ngp=8
xp10 ctl_p10 botp10 vref vssa sirca_driver wn=2u    wp=8u    ngn=2 ngp=4
xp9  ctl_p9  botp9  vref vssa sirca_driver wn=1u    wp=4u    ngn=1 ngp=2
xp8  ctl_p8  botp8  vref vssa sirca_driver wn=1u    wp=4u    ngn=1 ngp=2
xp7  ctl_p7  botp7  vref vssa sirca_driver wn=0.5u  wp=2u    ngn=1 ngp=1
xp6  ctl_p6  botp6  vref vssa sirca_driver wn=0.3u  wp=1.2u  ngn=1 ngp=1
xp5  ctl_p5  botp5  vref vssa sirca_driver wn=0.3u  wp=1.2u  ngn=1 ngp=1
xp4  ctl_p4  botp4  vref vssa sirca_driver wn=0.3u  wp=1.2u  ngn=1 ngp=1
xp3  ctl_p3  botp3  vref vssa sirca_driver wn=0.3u  wp=1.2u  ngn=1 ngp=1
xp2  ctl_p2  botp2  vref vssa sirca_driver wn=0.3u  wp=1.2u  ngn=1 ngp=1
xp1  ctl_p1  botp1  vref vssa sirca_driver wn=0.3u  wp=1.2u  ngn=1 ngp=1
xp0  ctl_p0  botp0  vref vssa sirca_driver wn=0.3u  wp=1.2u  ngn=1 ngp=1
xn11 ctl_n11 botn11 vref vssa sirca_driver wn=4u    wp=16u   ngn=4 ngp=8
xn10 ctl_n10 botn10 vref vssa sirca_driver wn=2u    wp=8u    ngn=2 ngp=4
xn9  ctl_n9  botn9  vref vssa sirca_driver wn=1u    wp=4u    ngn=1 ngp=2
xn8  ctl_n8  botn8  vref vssa sirca_driver wn=1u    wp=4u    ngn=1 ngp=2
xn7  ctl_n7  botn7  vref vssa sirca_driver wn=0.5u  wp=2u    ngn=1 ngp=1
xn6  ctl_n6  botn6  vref vssa sirca_driver wn=0.3u  wp=1.2u  ngn=1 ngp=1
xn5  ctl_n5  botn5  vref vssa sirca_driver wn=0.3u  wp=1.2u  ngn=1 ngp=1
xn4  ctl_n4  botn4  vref vssa sirca_driver wn=0.3u  wp=1.2u  ngn=1 ngp=1
xn3  ctl_n3  botn3  vref vssa sirca_driver wn=0.3u  wp=1.2u  ngn=1 ngp=1
xn2  ctl_n2  botn2  vref vssa sirca_driver wn=0.3u  wp=1.2u  ngn=1 ngp=1
xn1  ctl_n1  botn1  vref vssa sirca_driver wn=0.3u  wp=1.2u  ngn=1 ngp=1
xn0  ctl_n0  botn0  vref vssa sirca_driver wn=0.3u  wp=1.2u  ngn=1 ngp=1
.ends sirca_drivers
