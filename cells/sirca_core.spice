* =============================================================================
* sirca_core.spice  Analog top of the Sirca ADC
* =============================================================================

* The leaf cells come from their own files, which the decks include beside
* this one.
.subckt sirca_core vinp vinn vref vdda vssa sample cmp_clk bias_en
+ ctl_p11 ctl_p10 ctl_p9 ctl_p8 ctl_p7 ctl_p6 ctl_p5 ctl_p4 ctl_p3 ctl_p2 ctl_p1 ctl_p0
+ ctl_n11 ctl_n10 ctl_n9 ctl_n8 ctl_n7 ctl_n6 ctl_n5 ctl_n4 ctl_n3 ctl_n2 ctl_n1 ctl_n0
+ dp dn rdy

xsampler    vinp vinn topp topn sample vdda vssa sirca_sampler
xcdac       topp topn
+           botp11 botp10 botp9 botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0
+           botn11 botn10 botn9 botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0
+           vref vssa sirca_cdac
xdrivers    ctl_p11 ctl_p10 ctl_p9 ctl_p8 ctl_p7 ctl_p6 ctl_p5 ctl_p4 ctl_p3 ctl_p2 ctl_p1 ctl_p0
+           ctl_n11 ctl_n10 ctl_n9 ctl_n8 ctl_n7 ctl_n6 ctl_n5 ctl_n4 ctl_n3 ctl_n2 ctl_n1 ctl_n0
+           botp11 botp10 botp9 botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0
+           botn11 botn10 botn9 botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0
+           vref vssa sirca_drivers
xcomparator topp topn cmp_clk dp dn rdy vbp vdda vssa sirca_comparator
xbias       bias_en vbp vdda vssa sirca_bias
xrefcap     vref vssa sirca_refcap

* Top-plate route from the drawn array to the sampler and comparator, about
* 100 um of TopMetal2 a side, estimated until the core is drawn
xroutep     topp vssa cparasitic c=10f
xrouten     topn vssa cparasitic c=10f
.ends sirca_core
