* =============================================================================
* sirca_cdac.spice  Differential capacitor DAC, 2 x 585 MIM units
* =============================================================================

* -----------------------------------------------------------------------------
* Unit groups
* -----------------------------------------------------------------------------

* 1.6 um square cap_cmim, about 4.1 fF with its edge. The size is set by kT/C
* (59 uV differential on 2.4 pF) and a unit mismatch of 0.63%, not by the
* MIM.f minimum area of 1.30 um2. Every unit is its own instance so that each
* draws its own mismatch.
.subckt sirca_cdac_unit2 top bot
xu0 top bot cap_cmim w=1.6u l=1.6u
xu1 top bot cap_cmim w=1.6u l=1.6u
.ends sirca_cdac_unit2

.subckt sirca_cdac_unit4 top bot
xa top bot sirca_cdac_unit2
xb top bot sirca_cdac_unit2
.ends sirca_cdac_unit4

.subckt sirca_cdac_unit8 top bot
xa top bot sirca_cdac_unit4
xb top bot sirca_cdac_unit4
.ends sirca_cdac_unit8

.subckt sirca_cdac_unit16 top bot
xa top bot sirca_cdac_unit8
xb top bot sirca_cdac_unit8
.ends sirca_cdac_unit16

.subckt sirca_cdac_unit32 top bot
xa top bot sirca_cdac_unit16
xb top bot sirca_cdac_unit16
.ends sirca_cdac_unit32

.subckt sirca_cdac_unit64 top bot
xa top bot sirca_cdac_unit32
xb top bot sirca_cdac_unit32
.ends sirca_cdac_unit64

.subckt sirca_cdac_unit128 top bot
xa top bot sirca_cdac_unit64
xb top bot sirca_cdac_unit64
.ends sirca_cdac_unit128

.subckt sirca_cdac_unit256 top bot
xa top bot sirca_cdac_unit128
xb top bot sirca_cdac_unit128
.ends sirca_cdac_unit256

* -----------------------------------------------------------------------------
* One side
* -----------------------------------------------------------------------------

* Groups 256 128 64 64 32 16 8 8 4 2 1 1 and a dummy on vref. The repeated 64,
* 8 and 1 groups are the redundant C3C, C6C and C9C. Bottom-plate wire loads are
* estimates until the array is drawn (2 fF of route a group, 0.15 fF of Metal5
* to substrate a unit).
.subckt sirca_cdac_side top bot11 bot10 bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 vref vssa
xg11 top bot11 sirca_cdac_unit256
xg10 top bot10 sirca_cdac_unit128
xg9  top bot9  sirca_cdac_unit64
xg8  top bot8  sirca_cdac_unit64
xg7  top bot7  sirca_cdac_unit32
xg6  top bot6  sirca_cdac_unit16
xg5  top bot5  sirca_cdac_unit8
xg4  top bot4  sirca_cdac_unit8
xg3  top bot3  sirca_cdac_unit4
xg2  top bot2  sirca_cdac_unit2
xg1  top bot1  cap_cmim w=1.6u l=1.6u
xg0  top bot0  cap_cmim w=1.6u l=1.6u
xdummy top vref cap_cmim w=1.6u l=1.6u
xwb11 bot11 vssa cparasitic c=40.4f
xwb10 bot10 vssa cparasitic c=21.2f
xwb9  bot9  vssa cparasitic c=11.6f
xwb8  bot8  vssa cparasitic c=11.6f
xwb7  bot7  vssa cparasitic c=6.8f
xwb6  bot6  vssa cparasitic c=4.4f
xwb5  bot5  vssa cparasitic c=3.2f
xwb4  bot4  vssa cparasitic c=3.2f
xwb3  bot3  vssa cparasitic c=2.6f
xwb2  bot2  vssa cparasitic c=2.3f
xwb1  bot1  vssa cparasitic c=2.15f
xwb0  bot0  vssa cparasitic c=2.15f
.ends sirca_cdac_side

* -----------------------------------------------------------------------------
* Both sides
* -----------------------------------------------------------------------------

* 50 fF of top-plate route a side, estimated for TopMetal1 across the array and
* on to the sampler and comparator.
.subckt sirca_cdac topp topn botp11 botp10 botp9 botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 botn11 botn10 botn9 botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 vref vssa
xsidep topp botp11 botp10 botp9 botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 vref vssa sirca_cdac_side
xsiden topn botn11 botn10 botn9 botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 vref vssa sirca_cdac_side
xwtopp topp vssa cparasitic c=50f
xwtopn topn vssa cparasitic c=50f
.ends sirca_cdac
