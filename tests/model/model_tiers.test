# =============================================================================
# model_tiers.test  Decision errors counted against their tier
# =============================================================================

source [file join [file dirname [info script]] model_check.tcl]

set lsb [expr {1.0 / 585.0}]

# Two fifths unsettled leaves 0.4 of the step before each decision: 102.4,
# 51.2, 25.6, 25.6, 12.8, 6.4, 3.2, 3.2, 1.6 and 0.8 LSB at decisions 2 to 11
# against 73, 73, 9, 9, 9, 9, 1, 1, 1 and 1, so 7 beyond a conversion.
set run [check::run unsettled [check::case unsettled] 1]
check::that [expr {[dict get $run status] == 0}] "unsettled: the run passes [dict get $run message]"
check::that [expr {[check::figure $run tier_errors] == 7 * [check::figure $run conversions]}] \
    "unsettled: [check::figure $run tier_errors] errors, 7 for each of [check::figure $run conversions]"

# A drift of 0.3 V/V over the common mode yet to fall, half of the groups
# still to switch, gives 87.6, 49.2, 30, 20.4, 10.8, 6, 3.6, 2.4, 1.2 and 0.6
# LSB at decisions 1 to 10 against their tiers, so 5 a conversion.
set run [check::run drift [check::case drift] 1]
check::that [expr {[dict get $run status] == 0}] "drift: the run passes [dict get $run message]"
check::that [expr {[check::figure $run tier_errors] == 5 * [check::figure $run conversions]}] \
    "drift: [check::figure $run tier_errors] errors, 5 for each of [check::figure $run conversions]"

# Noise of 1 LSB rms at every decision exceeds the 1 LSB tier at each of
# decisions 6C to 9 with a chance of 0.3173, so 1.269 a conversion. Noise
# at the last decision alone would count none.
set run [check::run noise [check::case noise] 1]
check::that [expr {[dict get $run status] == 0}] "noise: the run passes [dict get $run message]"
set conversions [check::figure $run conversions]
set share [expr {$conversions > 0 ? double([check::figure $run tier_errors]) / $conversions : -1}]
check::near $share 1.269 0.05 "noise: errors a conversion"
check::that [string match "*[format %.4g $lsb] V rms*" [check::figure $run noise_note]] \
    "noise: the note gives the noise as an estimate from .noise"

# The budget of 0.2 LSB rms adds 0.04 LSB squared to the quantiser's 1/12,
# which takes 1.70 dB off 60.96 dB. The same seed repeats the record and
# another seed does not.
set first [check::run budget [check::case noise_budget] 1]
check::near [check::figure $first sndr_db] 59.26 0.3 "budget: SNDR at seed 1"
check::that [expr {[check::figure $first tier_errors] eq "0"}] "budget: no decision beyond its tier"
set first_tone [check::rows budget tone.txt]
set again [check::run budget [check::case noise_budget] 1]
check::that [expr {[check::rows budget tone.txt] eq $first_tone}] "budget: seed 1 repeats its record"
set other [check::run budget [check::case noise_budget] 2]
check::near [check::figure $other sndr_db] 59.26 0.3 "budget: SNDR at seed 2"
check::that [expr {[check::rows budget tone.txt] ne $first_tone}] "budget: seed 2 gives another record"

check::finish
