#!/usr/bin/env tclsh
# ===========================================================================
# model_blocks.tcl: block runs of one corner into model_params.txt
# ===========================================================================

source [file join [pwd] tcl blocks.tcl]

if {[catch {blocks::run_corner} message]} {
    puts stderr "block runs failed: $message"
    exit 1
}
