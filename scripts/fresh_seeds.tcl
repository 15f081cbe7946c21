# =============================================================================
# fresh_seeds.tcl  Comparator offset on seeds no design step used
# =============================================================================

# Runs outside CI. For each corner, runs the offset bench with signoff sim on
# many samples of one seed, reads the sigma that signoff gives, and prints it
# with its 95% interval. A sigma above the limit is a miss of the
# specification that CI's 30 seeds would not see.
#
#   tclsh scripts/fresh_seeds.tcl SEED SAMPLES JOBS [CORNER ...]

namespace eval fresh_seeds {
    variable limit_mv 5.0
    variable z95      1.959964
}

# -----------------------------------------------------------------------------
# Measurement
# -----------------------------------------------------------------------------

# Chi-square quantile by the Wilson-Hilferty approximation, within 0.5% of
# the exact value from 10 degrees of freedom on
proc fresh_seeds::chi_square {freedom z} {
    set cube [expr {1.0 - 2.0 / (9.0 * $freedom) + $z * sqrt(2.0 / (9.0 * $freedom))}]
    return [expr {$freedom * $cube ** 3}]
}

# Lower and upper bound of the 95% interval of a sigma from count samples
proc fresh_seeds::interval {sigma count} {
    variable z95
    if {![string is double -strict $sigma] || $sigma < 0} {
        error "sigma '$sigma' is not a non-negative number"
    }
    if {![string is integer -strict $count] || $count < 10} {
        error "a sigma of '$count' samples is too few for an interval"
    }
    set freedom [expr {$count - 1}]
    set low  [expr {$sigma * sqrt($freedom / [chi_square $freedom $z95])}]
    set high [expr {$sigma * sqrt($freedom / [chi_square $freedom [expr {-$z95}]])}]
    return [list $low $high]
}

# The offset row's sigma and sample count from signoff's values.csv
proc fresh_seeds::sigma_of {text row} {
    foreach line [split $text \n] {
        if {![string match "$row,*" $line]} continue
        if {![regexp {^[^,]+,"([^"]*), sigma of (\d+) samples",([^,]+),mV,} $line -> corner count value]} {
            error "unreadable line for $row: $line"
        }
        if {![string is double -strict $value]} {
            error "sigma '$value' of $row is not a number"
        }
        return [list $corner $value $count]
    }
    error "no line for the row $row"
}

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

proc fresh_seeds::run {seed samples jobs corners} {
    variable limit_mv
    set lines {}
    foreach corner $corners {
        set folder build/fresh_seeds/$corner
        set log build/fresh_seeds/$corner.log
        file mkdir build/fresh_seeds
        if {[catch {exec signoff sim signoff/sirca.toml offset --corner $corner --samples $samples \
                        --seed $seed -j $jobs --out $folder >$log 2>@1} message]} {
            error "signoff sim at $corner failed, see $log: $message"
        }
        set handle [open [file join $folder spec values.csv]]
        set text [read $handle]
        close $handle
        lassign [sigma_of $text offset] where sigma count
        if {$count != $samples} {
            error "$corner gave a sigma of $count samples, not $samples"
        }
        lassign [interval $sigma $count] low high
        set verdict [expr {$sigma > $limit_mv ? "missed" : "met"}]
        lappend lines [format "%-8s seed %s  %d samples  sigma %.3f mV  95%% interval %.3f to %.3f mV  %s" \
            $corner $seed $count $sigma $low $high $verdict]
    }
    return $lines
}

if {[info exists argv0] && [file tail $argv0] eq "fresh_seeds.tcl"} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh scripts/fresh_seeds.tcl SEED SAMPLES JOBS \[CORNER ...\]"
        exit 2
    }
    lassign $argv seed samples jobs
    set corners [lrange $argv 3 end]
    if {$corners eq ""} { set corners {tt ss_cold ff_hot} }
    cd [file join [file dirname [info script]] ..]
    if {[catch {fresh_seeds::run $seed $samples $jobs $corners} lines]} {
        puts stderr "fresh_seeds: $lines"
        exit 1
    }
    puts [join $lines \n]
}
