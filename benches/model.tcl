#!/usr/bin/env tclsh
# ===========================================================================
# model.tcl: block runs of the corner, then the loop model's figures
# ===========================================================================

foreach script {model_blocks.tcl model_figures.tcl} {
    if {[catch {exec tclsh [file join benches $script] >@ stdout 2>@ stderr} message]} {
        puts stderr "$script failed: $message"
        exit 1
    }
}
