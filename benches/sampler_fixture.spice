* =============================================================================
* sampler_fixture.spice  Supplies, sample driver and input path of the sampler
* =============================================================================

* The deck sets tstart, the first rise of sample, and drives source_p and
* source_n, the ideal sources ahead of the 50 ohm. Sample tracks twice, one
* period apart, and then stays low as in sleep.
.param period = 125n
.param ttrack = 16.667n
.param tedge  = 100p

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* -----------------------------------------------------------------------------
* Sample from a standard-cell buffer on vddd
* -----------------------------------------------------------------------------

vsample sample_logic 0 pwl(0 0
+ {tstart}               0 {tstart+tedge}               {vdd}
+ {tstart+ttrack}        {vdd} {tstart+ttrack+tedge}        0
+ {tstart+period}        0 {tstart+period+tedge}        {vdd}
+ {tstart+period+ttrack} {vdd} {tstart+period+ttrack+tedge} 0)
xbuffer sample sample_logic vddd 0 sg13g2_buf_2

* -----------------------------------------------------------------------------
* Input, 50 ohm a side
* -----------------------------------------------------------------------------

rsourcep source_p vinp 50
rsourcen source_n vinn 50

* -----------------------------------------------------------------------------
* Sampler and comparator input
* -----------------------------------------------------------------------------

xdut vinp vinn topp topn sample vdda 0 sirca_sampler

xwcp topp 0 cparasitic c=10f
xwcn topn 0 cparasitic c=10f
