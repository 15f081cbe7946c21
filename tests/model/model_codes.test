# =============================================================================
# model_codes.test  The agreement bench's model side converts listed inputs
# =============================================================================

source [file join [file dirname [info script]] model_check.tcl]
source [file join $::root scripts model_build.tcl]

set folder  [check::folder codes]
set program [file join $folder model_codes.vvp]
file delete -force $folder
file mkdir $folder
check::that [expr {![catch {model_build::compile $program model_codes_tb benches/model_codes_tb.sv} message]}] \
    "the bench compiles $message"

# Runs the bench on an inputs file and returns its exit status and output
proc convert {inputs codes} {
    global program
    set failed [catch {exec [model_build::tool VVP vvp] -n $program +params=[check::case ideal] +seed=1 \
        +inputs=$inputs +codes=$codes 2>@1} text]
    return [list $failed $text]
}

# -----------------------------------------------------------------------------
# Known codes
# -----------------------------------------------------------------------------

# Each input on the ideal core gives the ideal code, clamped at both ends,
# in the order of the file
set codes [file join $folder codes.txt]
lassign [convert [file join $::root tests cases model_codes_inputs.txt] $codes] failed text
check::that [expr {!$failed}] "the listed inputs convert"
set rows [measure::pairs [measure::read_rows $codes]]
check::that [expr {[llength $rows] == 10}] "ten codes for ten inputs"
set expected {-0.771795 -0.551282 -0.330769 -0.110256 0.110256 0.330769 0.551282 0.771795 -0.95 0.95}
set order_ok 1
set misses 0
foreach pair $rows volts $expected {
    if {abs([lindex $pair 0] - $volts) > 1e-6} { set order_ok 0 }
    set ideal [expr {min(1023, max(0, [measure::ideal_code $volts]))}]
    if {[lindex $pair 1] != $ideal} { incr misses }
}
check::that $order_ok "codes follow the order of the inputs"
check::that [expr {$misses == 0}] "$misses of 10 codes off the ideal"
check::that [expr {[lindex $rows 8 1] == 0 && [lindex $rows 9 1] == 1023}] "inputs past the range clamp to 0 and 1023"
check::that [expr {[lindex $rows 4 1] == 576}] "+110.3 mV converts to 576"

# -----------------------------------------------------------------------------
# Broken inputs
# -----------------------------------------------------------------------------

lassign [convert [file join $::root tests cases model_codes_garbled.txt] $codes] failed text
check::that [expr {$failed && [string match "*line that is no input*" $text]}] "a garbled input fails"

lassign [convert [file join $folder absent.txt] $codes] failed text
check::that [expr {$failed && [string match "*cannot read*" $text]}] "a missing inputs file fails"

set empty [file join $folder empty.txt]
set handle [open $empty w]
puts $handle "# no inputs"
close $handle
lassign [convert $empty $codes] failed text
check::that [expr {$failed && [string match "*holds no input*" $text]}] "an inputs file without inputs fails"

check::finish
