source [file join [file dirname [info script]] helpers.tcl]
source [file join $meas .. scripts model_runs.tcl]

test model-runs-flat-deck {includes are inlined from the including file's folder, with $ROOT replaced} -body {
    set folder [makeDirectory flat_deck]
    makeFile "* top\n.include parts/fixture.spice\n.end" top.sp $folder
    makeDirectory parts $folder
    makeFile ".include inner.spice\n.model m d_cosim simulation=\"\$ROOT/build/x.so\"" fixture.spice [file join $folder parts]
    makeFile "R1 a 0 1k" inner.spice [file join $folder parts]
    string map [list /project ROOT] [aub::flat_deck [file join $folder top.sp] /project]
} -result "* top\nR1 a 0 1k\n\n.model m d_cosim simulation=\"ROOT/build/x.so\"\n\n.end\n\n"

test model-runs-flat-deck-missing {a missing include fails} -body {
    set folder [makeDirectory flat_missing]
    makeFile "* top\n.include absent.spice\n" top.sp $folder
    aub::flat_deck [file join $folder top.sp] /project
} -returnCodes error -match glob -result {*absent.spice*}

test model-runs-nodeset {node voltages become nodesets, branch currents are left out} -body {
    set from [makeFile "a1fn = 5.49e-01\nxa1.xamp.cmf = 3.1e-01\nvvdd#branch = -1.2e-03\n" op_print.txt]
    set to [makeFile {} nodeset.spice]
    aub::write_nodeset $from $to
    set handle [open $to r]
    set text [read $handle]
    close $handle
    set text
} -result ".nodeset v(a1fn)=5.49e-01\n.nodeset v(xa1.xamp.cmf)=3.1e-01\n"

test model-runs-nodeset-garbled {a missing, empty or garbled operating point fails} -body {
    set to [makeFile {} nodeset_bad.spice]
    list [catch {aub::write_nodeset /nonexistent/op.txt $to}] \
         [catch {aub::write_nodeset [makeFile "vvdd#branch = 1e-3\n" op_branches.txt] $to}] \
         [catch {aub::write_nodeset [makeFile "a1fn = nan(x)\n" op_garbled.txt] $to}]
} -result {1 1 1}

cleanupTests
