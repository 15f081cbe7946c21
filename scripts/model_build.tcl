# =============================================================================
# model_build.tcl  Compiles a model bench into its run folder
# =============================================================================

# Sourced by model_run.tcl and agreement_bench.tcl. Each run compiles its own
# program, so no run reads another's build.

namespace eval model_build {
    variable root  [file normalize [file join [file dirname [info script]] ..]]
    variable logic {rtl/sirca_ctrl.sv rtl/sirca_decode.sv rtl/sirca_logic.sv
                    model/sirca_core_model.sv}
}

# A tool from its environment variable, or its usual name
proc model_build::tool {name fallback} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $fallback
}

# The logic and the core model with BENCH as TOP, into PROGRAM
proc model_build::compile {program top bench} {
    variable root
    variable logic
    set paths {}
    foreach source [concat $logic [list $bench]] {
        set path [file join $root $source]
        if {![file readable $path]} {
            error "cannot read $path"
        }
        lappend paths $path
    }
    if {[catch {exec [tool IVERILOG iverilog] -g2012 -Wall -I [file join $root model] \
                    -s $top -o $program {*}$paths 2>@1} message]} {
        error "iverilog failed:\n$message"
    }
}
