# =============================================================================
# model_ideal.test  The ideal core converts as the ideal quantiser
# =============================================================================

source [file join [file dirname [info script]] model_check.tcl]

# A -1 dBFS tone on the ideal 10-bit quantiser gives 61.96 - 1 dB.
set run [check::run ideal [check::case ideal] 1]
check::that [expr {[dict get $run status] == 0}] "the ideal run passes [dict get $run message]"
check::near [check::figure $run sndr_db] 60.96 0.2 "SNDR of the ideal core"
check::near [check::figure $run dnl_lsb] 0.0 0.01 "DNL of the ideal core"
check::that [expr {[check::figure $run tier_errors] eq "0"}] "no decision beyond its tier"
check::that [expr {[check::figure $run conversions] eq "21248"}] "every conversion judged"
check::that [string match *0\ V* [check::figure $run noise_note]] "the noise note reads 0 V"

# Every code is the ideal one, which a swapped sign or a shifted code fails
foreach record {tone ramp} {
    set misses 0
    set count 0
    foreach pair [measure::pairs [check::rows ideal $record.txt]] {
        lassign $pair volts code
        set ideal [expr {min(1023, max(0, [measure::ideal_code $volts]))}]
        if {$code != $ideal} {
            incr misses
        }
        incr count
    }
    check::that [expr {$count > 4000 && $misses == 0}] "$record: $misses of $count codes off the ideal"
}

check::finish
