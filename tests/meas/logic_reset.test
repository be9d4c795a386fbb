source [file join [file dirname [info script]] helpers.tcl]

set root [file normalize [file join [file dirname [info script]] .. ..]]
set product [file join $root rtl aub_correct.sv]

# Runs the reset test on an RTL file in its own folder and returns {exit-code output}
proc run_reset {folder args} {
    global root env
    set env(SIGNOFF_DIR) [makeDirectory $folder]
    set status [catch {exec tclsh [file join $root scripts logic_reset.tcl] {*}$args 2>@1} output]
    unset env(SIGNOFF_DIR)
    return [list $status $output]
}

# Copy of the product in a temporary folder with one edit, which must match exactly once
proc edited_copy {name pattern replacement} {
    global product
    set handle [open $product]
    set text [read $handle]
    close $handle
    if {[regsub $pattern $text $replacement text] != 1} {
        error "the edit for $name no longer matches rtl/aub_correct.sv"
    }
    return [makeFile $text $name]
}

test logic-reset-product {the product has no unknown output after reset} -body {
    lassign [run_reset reset_product] status output
    list $status [figure $output x_outputs]
} -result {0 0}

test logic-reset-falling-register {the falling-edge register without its reset is caught} -body {
    set copy [edited_copy no_fall_reset.sv {if \(!rst_n\) caught_fall <= '0;\s*else\s+} ""]
    lassign [run_reset reset_no_fall $copy] status output
    list $status [expr {[figure $output x_outputs] > 0}]
} -result {0 1}

test logic-reset-flushed-register {a register fed only by reset registers is caught too} -body {
    set copy [edited_copy no_flash_reset.sv {if \(!rst_n\) flash_aligned <= '0;\s*else\s+} ""]
    lassign [run_reset reset_no_flash $copy] status output
    list $status [expr {[figure $output x_outputs] > 0}]
} -result {0 1}

test logic-reset-short-window {RTL whose valid never rises fails, as the check window proves nothing} -body {
    set copy [edited_copy no_valid.sv {valid  <= \(filled == FILL\[3:0\]\);} "valid  <= 1'b0;"]
    lassign [run_reset reset_no_valid $copy] status output
    list $status [regexp -line {^x_outputs = } $output] [string match "*valid still low*" $output]
} -result {1 0 1}

test logic-reset-missing-rtl {a missing RTL file fails} -body {
    lassign [run_reset reset_missing /nonexistent/aub_correct.sv] status output
    list $status [string match "*cannot read*" $output]
} -result {1 1}

test logic-reset-compile-error {RTL that does not compile fails} -body {
    set copy [edited_copy broken.sv {endmodule} "endmodul"]
    lassign [run_reset reset_broken $copy] status output
    list $status [regexp -line {^x_outputs = } $output] [string match "*iverilog failed*" $output]
} -result {1 0 1}

cleanupTests
