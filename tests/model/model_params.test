# =============================================================================
# model_params.test  A missing or broken parameter file stops the run
# =============================================================================

source [file join [file dirname [info script]] model_check.tcl]

# Each case must fail, and for its own reason
proc fails {name params seed pattern} {
    set run [check::run $name $params $seed]
    check::that [expr {[dict get $run status] != 0 && [string match $pattern [dict get $run message]]}] \
        "$name fails with '$pattern'"
}

fails absent        [check::case absent]          1 "*cannot read parameter file*model_absent.params*"
fails lacks_noise   [check::case lacks_noise]     1 "*lacks noise*"
fails repeats_gain  [check::case repeats_gain]    1 "*repeats gain*"
fails unknown_name  [check::case unknown_name]    1 "*unknown name 'jitter'*"
fails garbled_value [check::case garbled_value]   1 "*gain value '1.0V' is not a number*"
fails no_value      [check::case no_value]        1 "*needs a name and a value*"
fails negative      [check::case negative_weight] 1 "*weight of group 11 is not positive*"
fails seed          [check::case ideal]           x "*seed is not a whole number*"

# The model itself, without the driver's checks
set program [file join $::root build model model_tb.vvp]
set folder  [check::folder plusargs]
file mkdir $folder
foreach {what arguments pattern} [list \
    "no +params"   [list +seed=1 +out=$folder]                          "*no +params=FILE*" \
    "no +seed"     [list +params=[check::case ideal] +out=$folder]      "*no +seed=N*" \
    "a bad +seed"  [list +seed=1x +params=[check::case ideal] +out=$folder] "*seed '1x' is not a whole number*"] {
    set failed [catch {exec vvp -n $program {*}$arguments 2>@1} text]
    check::that [expr {$failed && [string match $pattern $text]}] "the model with $what fails with '$pattern'"
}

check::that [expr {![file exists [check::case absent]]}] "the absent case is absent"

check::finish
