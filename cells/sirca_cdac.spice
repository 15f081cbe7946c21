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
* 8 and 1 groups are the redundant C3C, C6C and C9C. Wire loads come from the
* extracted layout.
.subckt sirca_cdac_side top bot11 bot10 bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 vref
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
.ends sirca_cdac_side

* -----------------------------------------------------------------------------
* Both sides
* -----------------------------------------------------------------------------

* The drawn array rings each side with dummy units whose plates both sit on
* vssa. LVS drops them as shorted, so vssa carries no unit here, only the
* coupling that the extraction gives it.
.subckt sirca_cdac topp topn botp11 botp10 botp9 botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 botn11 botn10 botn9 botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 vref vssa
xsidep topp botp11 botp10 botp9 botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 vref sirca_cdac_side
xsiden topn botn11 botn10 botn9 botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 vref sirca_cdac_side
.ends sirca_cdac
