# Decide a netgen LVS run from its output file (whetstone-div specification, §8.2).
#
# Usage: tclsh check_netgen.tcl OUT TOPCELL [WRAPPER]
# netgen exits 0 on a mismatch and splits the result across stdout, so only
# the output file written by `lvs ... OUT` is read. Pass (exit 0) only when:
#   - every "Final result:" line says "Circuits match uniquely." and there is one;
#   - every per-cell result line ("Netlists ...") says exactly "Netlists match
#     uniquely.": with the positional wrapper on top, a property error inside
#     TOPCELL shows only as "Netlists match uniquely with property errors." and
#     "The following cells had property errors:", while the final line still
#     says "Circuits match uniquely." (measured with netgen 1.5.321);
#   - no property, pin-matching or sub-cell failure text anywhere (see below);
#   - TOPCELL (and WRAPPER when given) was compared: "Device classes X and X
#     are equivalent." is present for each.
# Exit 1 otherwise, missing or empty file included; 2 on a usage error.

proc fail {msg} {
    puts stderr "netgen LVS gate FAIL: $msg"
    exit 1
}

if {$argc < 2 || $argc > 3} {
    puts stderr "usage: tclsh check_netgen.tcl OUT TOPCELL \[WRAPPER\]"
    exit 2
}
lassign $argv out topcell wrap

if {![file isfile $out]} { fail "netgen output not found: $out (netgen did not run or stopped on an input error)" }
set fh [open $out r]
set text [read $fh]
close $fh
if {[string trim $text] eq ""} { fail "netgen output is empty: $out" }

set finals {}
set cell_results 0
foreach line [split $text \n] {
    set line [string trim $line]
    if {[string match "Final result:*" $line]} { lappend finals $line }
    if {[string match "Netlists *" $line]} {
        if {$line ne "Netlists match uniquely."} { fail "cell result \"$line\" in $out" }
        incr cell_results
    }
    foreach {pattern why} {
        "*roperty errors*"            "property errors (a device W or L differs by more than the setup's tolerance)"
        "*has no matching property*"  "a device property is missing on one side"
        "*failed pin matching*"       "pin matching failed (ports differ or are in another order)"
        "*\\*\\*Mismatch\\*\\**"      "a line (pin, device or net count) is marked **Mismatch**"
        "*altered to match*"          "netgen altered a pin list to make it match"
        "*do not match*"              "netlists do not match"
        "*failed matching*"           "a sub-cell failed matching"
        "*failed to match*"           "a sub-cell failed to match"
        "*match locally but not globally*" "connections probably swapped"
        "*port errors*"               "port errors"
    } {
        if {[string match $pattern $line]} { fail "$why: \"$line\" in $out" }
    }
}
set need [expr {$wrap eq "" ? 1 : 2}]
if {$cell_results < $need} { fail "only $cell_results per-cell result line(s) in $out, expected at least $need" }
if {[llength $finals] == 0} { fail "no \"Final result:\" line in $out (run incomplete)" }
foreach line $finals {
    if {$line ne "Final result: Circuits match uniquely."} { fail "\"$line\" in $out" }
}
foreach cell [concat [list $topcell] [expr {$wrap eq "" ? {} : [list $wrap]}]] {
    if {[string first "Device classes $cell and $cell are equivalent." $text] < 0} {
        fail "no comparison of cell $cell found in $out"
    }
}
puts "netgen LVS gate PASS: $topcell[expr {$wrap eq "" ? "" : " (positional wrapper $wrap)"}]: Circuits match uniquely, no property errors"
exit 0
