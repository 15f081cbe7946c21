* =============================================================================
* area_known.spice  Netlist with a known area estimate
* =============================================================================

* One 2-finger NMOS of 2 um by 1 um as a default, once overridden to 4 um,
* one 10 um MIM and one rppd of 0.5 um by 10 um.
.subckt area_leaf a b width=2u
xm a b b b sg13_lv_nmos w={width} l=1u ng=2
.ends area_leaf

.subckt area_known a b
xleaf  a b area_leaf
xwide  a b area_leaf width=4u
xcap   a b cap_cmim w=10u l=10u
xres   a b b rppd w=0.5u l=10u
xload  a b cparasitic c=1f
.ends area_known
