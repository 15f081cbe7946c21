# =============================================================================
# offset_seeds.tcl  Comparator offset sigma on many mismatch samples
# =============================================================================

# Runs outside CI. For each corner, runs an offset bench with signoff sim on
# many samples of one seed, reads the sigma that signoff gives for the row
# named after the bench, and prints it with its 95% interval. Seed 0 draws
# the samples 1 to N of the sign-off, any other seed samples that no design
# step used. Exits non-zero when a corner misses the limit, which CI's 30
# samples could leave unseen.
#
#   tclsh scripts/offset_seeds.tcl SEED SAMPLES JOBS BENCH [CORNER ...]

namespace eval offset_seeds {
    variable limit_mv 5.0
    variable z95      1.959964
}

# -----------------------------------------------------------------------------
# Measurement
# -----------------------------------------------------------------------------

# Chi-square quantile by the Wilson-Hilferty approximation, within 0.5% of
# the exact value from 10 degrees of freedom on
proc offset_seeds::chi_square {freedom z} {
    set cube [expr {1.0 - 2.0 / (9.0 * $freedom) + $z * sqrt(2.0 / (9.0 * $freedom))}]
    return [expr {$freedom * $cube ** 3}]
}

# Lower and upper bound of the 95% interval of a sigma from count samples
proc offset_seeds::interval {sigma count} {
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
proc offset_seeds::sigma_of {text row} {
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

# One line of the record, and whether the sigma meets the limit
proc offset_seeds::verdict {bench corner seed sigma count} {
    variable limit_mv
    lassign [interval $sigma $count] low high
    set met [expr {$sigma <= $limit_mv}]
    set line [format "%-16s %-8s seed %s  %d samples  sigma %.3f mV  95%% interval %.3f to %.3f mV  %s" \
        $bench $corner $seed $count $sigma $low $high [expr {$met ? "met" : "missed"}]]
    return [list $line $met]
}

proc offset_seeds::run {seed samples jobs bench corners} {
    set lines {}
    set missed 0
    file mkdir build/offset_seeds/$bench
    foreach corner $corners {
        set folder build/offset_seeds/$bench/$corner
        set log build/offset_seeds/$bench/$corner.log
        # signoff sim exits 1 on a missed row too, so its verdict is read
        # from the values it writes, and a run without them fails.
        file delete -force $folder
        catch {exec signoff sim signoff/sirca.toml $bench --corner $corner --samples $samples \
                    --seed $seed -j $jobs --out $folder >$log 2>@1} message
        set values [file join $folder spec values.csv]
        if {[catch {open $values} handle]} {
            error "signoff sim of $bench at $corner wrote no values, see $log: $message"
        }
        set text [read $handle]
        close $handle
        if {[catch {sigma_of $text $bench} found]} {
            error "signoff sim of $bench at $corner, see $log: $found"
        }
        lassign $found where sigma count
        if {$where ne $corner} {
            error "$bench at $corner gave the sigma of $where"
        }
        if {$count != $samples} {
            error "$bench at $corner gave a sigma of $count samples, not $samples"
        }
        lassign [verdict $bench $corner $seed $sigma $count] line met
        lappend lines $line
        incr missed [expr {!$met}]
    }
    return [list $lines $missed]
}

if {[info exists argv0] && [file tail $argv0] eq "offset_seeds.tcl"} {
    if {[llength $argv] < 4} {
        puts stderr "usage: tclsh scripts/offset_seeds.tcl SEED SAMPLES JOBS BENCH \[CORNER ...\]"
        exit 2
    }
    lassign $argv seed samples jobs bench
    set corners [lrange $argv 4 end]
    if {$corners eq ""} { set corners {tt ss_cold ff_hot} }
    cd [file join [file dirname [info script]] ..]
    if {[catch {offset_seeds::run $seed $samples $jobs $bench $corners} result]} {
        puts stderr "offset_seeds: $result"
        exit 1
    }
    lassign $result lines missed
    puts [join $lines \n]
    exit [expr {$missed > 0}]
}
