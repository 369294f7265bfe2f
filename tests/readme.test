# The README's figures against the committed tables (issue 32): the figure
# blocks of README.md are written by flow/doc/readme_figures.tcl from
# cells/<cell>/table.md and lib/area.md, and its --check fails, naming the
# figure, the tables' value and the table, on a README whose figure no
# table supports. The case c-readme-figures (tests/fixtures: two figures
# doubled) is carried onto the blocks; every other kind of figure is
# doubled in a copy, one at a time; a garbled, missing or section-less
# table, a missing block and bad arguments each fail with their reason.
# Work files in build/tests/readme.
package require tcltest 2
namespace import -force ::tcltest::*
namespace eval ::wsd {}
if {![info exists ::wsd::root]} {set ::wsd::root [file normalize [file dirname [info script]]/..]}
source [file join $::wsd::root tests lib sandbox.tcl]

namespace eval ::wsd::readme {
    variable dir [file join $::wsd::root build tests readme]
    file delete -force $dir
    file mkdir $dir
    variable script [file join $::wsd::root flow doc readme_figures.tcl]
    variable readme [file join $::wsd::root README.md]
    variable case [file join $::wsd::root tests fixtures c-readme-figures]

    proc slurp {path} { set f [open $path r]; set t [read $f]; close $f; return $t }
    proc spit {path text} {
        file mkdir [file dirname $path]
        set f [open $path w]; puts -nonewline $f $text; close $f
    }
    # The script on its arguments: {rc output}, rc 99 when it did not run
    # to an exit.
    proc figures {args} {
        variable script
        set rc [catch {exec [info nameofexecutable] $script {*}$args 2>@1} out]
        if {$rc} {
            set rc [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : 99}]
            # exec's own note on a non-zero exit is not the script's
            regsub {\nchild process exited abnormally$} $out "" out
        }
        list $rc $out
    }
    # A copy of the README holding TEXT, as NAME/README.md; returns its path.
    proc readme_copy {name text} {
        variable dir
        set path [file join $dir $name README.md]
        spit $path $text
        return $path
    }
    # The lines of a check's output that report a failure.
    proc fails {out} { lsearch -all -inline [split $out \n] "readme_figures: FAIL: *" }

    # TEXT with whitespace runs as \s+ and the rest literal, as a regexp.
    proc flex {text} {
        join [lmap w [regexp -all -inline {\S+} $text] { regsub -all {[][\\.^$*+?(){}|]} $w {\\&} }] {\s+}
    }
    # A number doubled with the digits and sign it is printed with.
    proc doubled {n} {
        regexp {^([-+]?)[0-9]+(?:\.([0-9]+))?$} $n -> sign frac
        return "$sign[format %.[string length $frac]f [expr {2.0 * [string trimleft $n +-]}]]"
    }
    # TEXT with the number after the first LABEL after the first START
    # (words as flex reads them) doubled: {TEXT' OLD NEW}.
    proc double_after {text start label} {
        if {![regexp -indices -- [flex $start] $text s]} { error "no \"$start\" in the README" }
        if {![regexp -indices -start [lindex $s 1] -- "[flex $label]\\s+(\[-+\]?\[0-9\]+(?:\\.\[0-9\]+)?)" $text -> v]} {
            error "no number after \"$label\" after \"$start\" in the README"
        }
        set old [string range $text {*}$v]
        set new [doubled $old]
        list [string replace $text {*}$v $new] $old $new
    }
    # The README's text inside its figure blocks, as index ranges.
    proc block_ranges {text} {
        set out {}
        foreach {m body} [regexp -all -indices -inline -line {^<!-- figures: (?!end)[^\n]*\n((?:(?!<!-- figures: end -->)[^\n]*\n)*)<!-- figures: end -->$} $text] {
            lappend out $body
        }
        return $out
    }
}

# ------------------------------------------------------------ the README as committed

test readme-1.0 {the committed README's figure blocks equal the committed tables} -body {
    ::wsd::readme::figures --check $::wsd::readme::readme
} -result {0 {readme_figures: *README.md: every figure block equals the tables}} -match glob

test readme-1.1 {the README has the two blocks, and --write on a copy whose blocks are emptied gives the committed README byte for byte (nothing outside the blocks changes)} -body {
    set text [::wsd::readme::slurp $::wsd::readme::readme]
    set names [regexp -all -inline -line {^<!-- figures: (\S+)} $text]
    set emptied [regsub -all -line {^(<!-- figures: (?!end)[^\n]*\n)(?:(?!<!-- figures: end -->)[^\n]*\n)*(<!-- figures: end -->)$} $text {\1\2}]
    set copy [::wsd::readme::readme_copy write $emptied]
    lassign [::wsd::readme::figures --check $copy] check_rc
    lassign [::wsd::readme::figures --write $copy] rc out
    list [lmap {m n} $names { set n }] [expr {$emptied ne $text}] $check_rc $rc [expr {[::wsd::readme::slurp $copy] eq $text}]
} -result {{scl end row end} 1 1 0 1}

# ------------------------------------------------------------ the case c-readme-figures
# The case's patch doubles two figures of the README as they were printed
# before the blocks (8.02 / 7.10 GHz, and wsd_inv_1's 32.7 / 28.7 ps, a
# rounding of the table's 32.66 / 28.74). Its lines no longer exist: the
# blocks print the tables' digits. So each figure the case changes is
# carried onto the block figure that the case's old value reads (the
# table's value at the case's digits, which must be one figure alone), and
# the carried patch, under the case's own first lines, is applied to a copy
# of the README.

namespace eval ::wsd::readme {
    # {OLD NEW} for every number the case's patch changes, line by line.
    proc case_changes {patchfile} {
        set removed {}; set added {}
        foreach line [split [slurp $patchfile] \n] {
            if {[string match "---*" $line] || [string match "+++*" $line]} continue
            if {[string index $line 0] eq "-"} { lappend removed [string range $line 1 end] }
            if {[string index $line 0] eq "+"} { lappend added [string range $line 1 end] }
        }
        set out {}
        foreach r $removed a $added {
            foreach o [regexp -all -inline {[0-9]+(?:\.[0-9]+)?} $r] n [regexp -all -inline {[0-9]+(?:\.[0-9]+)?} $a] {
                if {$o ne $n} { lappend out [list $o $n] }
            }
        }
        return $out
    }
    # TEXT with each change carried onto the block figure OLD reads.
    proc carry {text changes} {
        foreach change $changes {
            lassign $change old new
            set digits [expr {[string first . $old] < 0 ? 0 : [string length $old] - [string first . $old] - 1}]
            set hits {}
            foreach range [block_ranges $text] {
                lassign $range b0 b1
                foreach v [regexp -all -indices -inline {[0-9]+\.[0-9]+} [string range $text $b0 $b1]] {
                    set w [string range $text [expr {$b0 + [lindex $v 0]}] [expr {$b0 + [lindex $v 1]}]]
                    if {[string length $w] - [string first . $w] - 1 >= $digits && [format %.${digits}f $w] eq $old} {
                        lappend hits [list [expr {$b0 + [lindex $v 0]}] [expr {$b0 + [lindex $v 1]}]]
                    }
                }
            }
            if {[llength $hits] != 1} { error "the case's $old reads [llength $hits] figures of the blocks, not one" }
            set text [string replace $text {*}[lindex $hits 0] $new]
        }
        return $text
    }
}

test readme-2.0 {the case c-readme-figures as given: a deliberate test bug doubling the latch pair's 8.02 / 7.10 GHz and wsd_inv_1's 32.7 / 28.7 ps, nothing else} -body {
    set patch [file join $::wsd::readme::case readme_doubled.patch]
    list [string match -nocase "*deliberate test bug*" [exec head -3 $patch]] [::wsd::readme::case_changes $patch]
} -result {1 {{8.02 16.04} {7.10 14.20} {32.7 65.4} {28.7 57.4}}}

test readme-2.1 {deliberate test bug (tests/fixtures/c-readme-figures/readme_doubled.patch, carried onto the blocks and applied to a copy of the README): --check fails, naming the latch pair's 16.04 / 14.20 GHz and wsd_inv_1's 65.4 (rise) and 57.4 ps (fall, each beside its slow figure) against the tables' figures and tables} -body {
    set patch [file join $::wsd::readme::case readme_doubled.patch]
    set text [::wsd::readme::slurp $::wsd::readme::readme]
    set carried [::wsd::readme::carry $text [::wsd::readme::case_changes $patch]]
    set work [file join $::wsd::readme::dir case]
    ::wsd::readme::spit [file join $work a README.md] $text
    ::wsd::readme::spit [file join $work b README.md] $carried
    catch {exec diff -u --label a/README.md --label b/README.md [file join $work a README.md] [file join $work b README.md]} diff
    regsub {\nchild process exited abnormally$} $diff "" diff
    set head [join [lrange [split [::wsd::readme::slurp $patch] \n] 0 2] \n]
    ::wsd::readme::spit [file join $work carried.patch] "$head\n(carried onto the README's figure blocks by tests/readme.test)\n\n$diff\n"
    set box [file join $work box]
    ::wsd::readme::spit [file join $box README.md] $text
    ::wsd::sandbox::patch $box [file join $work carried.patch]
    lassign [::wsd::readme::figures --check [file join $box README.md]] rc out
    set f [::wsd::readme::fails $out]
    join [list $rc {*}[lmap line $f { regsub {^readme_figures: FAIL: \S*/} $line {} }]] \n
} -result {1
README.md block scl: "16.04 / 14.20 GHz" where the tables give "8.02 / 7.10 GHz" (cells/wsd_scl_latch/table.md)
README.md block row: "57.4 / 42.60 ps" where the tables give "28.74 / 42.60 ps" (cells/wsd_inv_1/table.md)
README.md block row: "65.4 / 47.35 ps" where the tables give "32.66 / 47.35 ps" (cells/wsd_inv_1/table.md)}

# ------------------------------------------------------------ each kind of figure doubled
# {name, where its cell's text starts, the words just before the figure,
# the table it comes from}: the first number after them is doubled.
set ::wsd::readme::kinds {
    {swing of the latch}                 {- wsd_scl_latch (} {single-ended DC swing}      cells/wsd_scl_latch/table.md
    {swing of the divider at slow}       {- wsd_scl_div2 (}  {single-ended DC swing 0.383 /} cells/wsd_scl_div2/table.md
    {supply current}                     {- wsd_scl_latch (} {supply current}             cells/wsd_scl_latch/table.md
    {tail current error}                 {- wsd_scl_div2 (}  {tail current error}         cells/wsd_scl_div2/table.md
    {clock-to-output}                    {- wsd_scl_div2 (}  {clock-to-output, Q rising}  cells/wsd_scl_div2/table.md
    {toggle rate of the latch pair}      {- wsd_scl_latch (} {maximum toggle rate}        cells/wsd_scl_latch/table.md
    {toggle rate of the divider}         {- wsd_scl_div2 (}  {maximum toggle rate}        cells/wsd_scl_div2/table.md
    {input sensitivity}                  {- wsd_scl_div2 (}  {at slow_1p08V_125C}         cells/wsd_scl_div2/table.md
    {self-oscillation}                   {- wsd_scl_div2 (}  {self-oscillates at}         cells/wsd_scl_div2/table.md
    {output capacitance}                 {- wsd_scl_latch (} {C(QN)}                      cells/wsd_scl_latch/table.md
    {capacitance mismatch}               {- wsd_scl_div2 (}  {mismatch}                   cells/wsd_scl_div2/table.md
    {row delay}                          {- wsd_inv_2 (}     {A -> Y rise}                cells/wsd_inv_2/table.md
    {row delay of the second input}      {- wsd_and2_1 (}    {B -> X fall}                cells/wsd_and2_1/table.md
    {decap capacitance}                  {- wsd_decap_8 (}   {fF at 10 MHz and}           cells/wsd_decap_8/table.md
    {decap supply current}               {- wsd_decap_4 (}   {supply current}             cells/wsd_decap_4/table.md
    {tie level}                          {- wsd_tiehi (}     {output HI at}               cells/wsd_tiehi/table.md
    {TSPC clock to output}               {- wsd_tspc_div2 (} {CLK rise -> Q fall}         cells/wsd_tspc_div2/table.md
    {TSPC maximum toggle rate}           {- wsd_tspc_div2 (} {maximum toggle rate}        cells/wsd_tspc_div2/table.md
    {TSPC failing step}                  {- wsd_tspc_div2 (} {the next step failing at}   cells/wsd_tspc_div2/table.md
    {area ratio}                         {`lib/area.md`}     {(wsd_tiehi, wsd_tielo);}    lib/area.md
}
set ::wsd::readme::n 0
foreach {name start label table} $::wsd::readme::kinds {
    test readme-3.[incr ::wsd::readme::n] "the $name doubled in a copy of the README: --check fails on that figure alone, naming it and $table" -body {
        lassign [::wsd::readme::double_after [::wsd::readme::slurp $::wsd::readme::readme] $start $label] text old new
        lassign [::wsd::readme::figures --check [::wsd::readme::readme_copy doubled_$::wsd::readme::n $text]] rc out
        set f [::wsd::readme::fails $out]
        set named [regexp {"([^"]*)" where the tables give "([^"]*)" \(([^()]*)\)$} [lindex $f 0] -> got want file]
        set numbers {[-+]?[0-9]+(?:\.[0-9]+)?}
        list $rc [llength $f] $named [expr {$named && $new in [regexp -all -inline $numbers $got] && $old in [regexp -all -inline $numbers $want]}] \
            [expr {$named ? $file : ""}]
    } -result [list 1 1 1 1 $table]
}

test readme-3.90 {the run a block names is part of it: another date, or another command, fails naming the table} -body {
    set text [::wsd::readme::slurp $::wsd::readme::readme]
    set dated [regsub {(`make sim CELL=wsd_buf_4`,\s+table\s+written\s+)2026-12-18} $text {\12026-12-19}]
    lassign [::wsd::readme::figures --check [::wsd::readme::readme_copy dated $dated]] rc1 out1
    set command [regsub {`make sim CELL=wsd_scl_div2`} $text {`make sim CELL=wsd_scl_div2 CELL_PARAMS='tail_w 20.0'`}]
    lassign [::wsd::readme::figures --check [::wsd::readme::readme_copy command $command]] rc2 out2
    list [expr {$dated ne $text}] $rc1 [string match "*2026-12-19)\" where the tables give *2026-12-18)\" (cells/wsd_buf_4/table.md)*" $out1] \
        [expr {$command ne $text}] $rc2 [string match "*tail_w 20.0*(cells/wsd_scl_div2/table.md)*" $out2]
} -result {1 1 1 1 1 1}

test readme-3.91 {words of a block that are no figure changed fail too, named; line breaks inside a block do not count} -body {
    set text [::wsd::readme::slurp $::wsd::readme::readme]
    set worded [regsub {the\s+cell\s+itself,\s+sine\s+clock} $text {the cell itself, square clock}]
    lassign [::wsd::readme::figures --check [::wsd::readme::readme_copy worded $worded]] rc1 out1
    # every line of the first block joined into one
    set body [lindex [::wsd::readme::block_ranges $text] 0]
    set joined [string replace $text {*}$body "[string map {\n " "} [string range $text {*}$body]]\n"]
    lassign [::wsd::readme::figures --check [::wsd::readme::readme_copy joined $joined]] rc2 out2
    list $rc1 [string match {*block scl: "square" where the text the tables give is "sine"*} $out1] [expr {$joined ne $text}] $rc2
} -result {1 1 1 0}

# ------------------------------------------------------------ a check that cannot run fails
namespace eval ::wsd::readme {
    # A copy of every table the blocks read, under build/tests/readme/NAME.
    proc tables_copy {name} {
        variable dir
        set root [file join $dir $name]
        file delete -force $root
        foreach t [glob -directory [file join $::wsd::root cells] */table.md] {
            set to [file join $root cells [file tail [file dirname $t]] table.md]
            file mkdir [file dirname $to]
            file copy $t $to
        }
        file mkdir [file join $root lib]
        file copy [file join $::wsd::root lib area.md] [file join $root lib area.md]
        return $root
    }
    # Replace FROM by TO (once, literally) in the table REL under ROOT.
    proc edit_table {root rel from to} {
        set path [file join $root $rel]
        set t [slurp $path]
        set i [string first $from $t]
        if {$i < 0} { error "no \"$from\" in $rel" }
        spit $path [string replace $t $i [expr {$i + [string length $from] - 1}] $to]
    }
}

test readme-4.0 {the tables copied whole into another root: --root reads them and the README passes} -body {
    lindex [::wsd::readme::figures --check $::wsd::readme::readme --root [::wsd::readme::tables_copy root_whole]] 0
} -result 0

test readme-4.1 {a garbled table value (the latch's swing at typ "0.3x3", the area ratio "n/a"): exit 1 naming the table, the cell and the value} -body {
    set root [::wsd::readme::tables_copy root_garbled]
    ::wsd::readme::edit_table $root cells/wsd_scl_latch/table.md {| typ_1p20V_25C | 0.383 |} {| typ_1p20V_25C | 0.3x3 |}
    set a [::wsd::readme::figures --check $::wsd::readme::readme --root $root]
    set root [::wsd::readme::tables_copy root_garbled_area]
    ::wsd::readme::edit_table $root lib/area.md {| 52.6176 | 0.398 |} {| 52.6176 | n/a |}
    set b [::wsd::readme::figures --check $::wsd::readme::readme --root $root]
    list [lindex $a 0] [lindex $a 1] [lindex $b 0] [lindex $b 1]
} -result {1 {readme_figures: FAIL: cells/wsd_scl_latch/table.md: section "wsd_scl_latch: ngspice bench results", row typ_1p20V_25C, column "single-ended DC swing (V)": "0.3x3" is not a number} 1 {readme_figures: FAIL: lib/area.md: row wsd_tspc_div2, column "ratio": "n/a" is not a number}}

test readme-4.2 {a garbled input-sensitivity cell and a garbled decap capacitance: exit 1, named} -body {
    set root [::wsd::readme::tables_copy root_garbled_sens]
    ::wsd::readme::edit_table $root cells/wsd_scl_div2/table.md {| 3 | 106.25 |} {| 3 | 106.2.5 |}
    set a [::wsd::readme::figures --check $::wsd::readme::readme --root $root]
    set root [::wsd::readme::tables_copy root_garbled_decap]
    ::wsd::readme::edit_table $root cells/wsd_decap_4/table.md {16.41 fF} {16.41 pF?}
    set b [::wsd::readme::figures --check $::wsd::readme::readme --root $root]
    list [lindex $a 0] [string match {*cells/wsd_scl_div2/table.md: *row 3 GHz*"106.2.5" is not a number*} [lindex $a 1]] \
        [lindex $b 0] [string match {*cells/wsd_decap_4/table.md: *row typ_1p20V_25C*"16.41 pF?" is not a number*} [lindex $b 1]]
} -result {1 1 1 1}

test readme-4.3 {a missing table (a row cell's, or lib/area.md): exit 1 naming it} -body {
    set root [::wsd::readme::tables_copy root_missing]
    file delete [file join $root cells wsd_inv_2 table.md]
    set a [::wsd::readme::figures --check $::wsd::readme::readme --root $root]
    set root [::wsd::readme::tables_copy root_missing_area]
    file delete [file join $root lib area.md]
    set b [::wsd::readme::figures --check $::wsd::readme::readme --root $root]
    list {*}$a {*}$b
} -result {1 {readme_figures: FAIL: cells/wsd_inv_2/table.md: missing or unreadable} 1 {readme_figures: FAIL: lib/area.md: missing or unreadable}}

test readme-4.4 {a table without the section, corner row or dated command line the block needs: exit 1 naming it} -body {
    set out {}
    foreach {name rel from to} {
        caps    cells/wsd_scl_latch/table.md {## wsd_scl_latch: extracted capacitance of the output pair} {## wsd_scl_latch: output pair}
        corner  cells/wsd_tspc_div2/table.md {| slow_1p08V_125C | 1.08 V |} {| fast_1p32V_m40C | 1.08 V |}
        bench   cells/wsd_decap_8/table.md   {## Decap bench} {## Bench}
        dated   cells/wsd_tielo/table.md     {; table written 2026-12-18 (UTC).} {.}
    } {
        set root [::wsd::readme::tables_copy root_section_$name]
        ::wsd::readme::edit_table $root $rel $from $to
        lappend out {*}[::wsd::readme::figures --check $::wsd::readme::readme --root $root]
    }
    join $out \n
} -result {1
readme_figures: FAIL: cells/wsd_scl_latch/table.md: no section "CELL: extracted capacitance of the output pair"
1
readme_figures: FAIL: cells/wsd_tspc_div2/table.md: section "Divider bench: divide by 2 against the model, maximum toggle rate" has 0 rows for corner slow_1p08V_125C, not one
1
readme_figures: FAIL: cells/wsd_decap_8/table.md: no bench section (Logic bench, Divider bench, Decap bench or Tie bench) for a cell with devices
1
readme_figures: FAIL: cells/wsd_tielo/table.md: no line "Command: `...`; table written DATE" (the run that made its figures)}

test readme-4.5 {a divider's table without its input-sensitivity section: the README's sensitivity figures are then supported by no table and fail} -body {
    set root [::wsd::readme::tables_copy root_no_sens]
    ::wsd::readme::edit_table $root cells/wsd_scl_div2/table.md {### Input sensitivity and self-oscillation} {### Notes}
    lassign [::wsd::readme::figures --check $::wsd::readme::readme --root $root] rc out
    list $rc [llength [::wsd::readme::fails $out]] [string match {*block scl: "; input sensitivity, *165.62 mV at 1 GHz* where the text the tables give is ""*} $out]
} -result {1 1 1}

test readme-4.6 {a missing block, a block with no end, an unknown block: exit 1 naming it} -body {
    set text [::wsd::readme::slurp $::wsd::readme::readme]
    set out {}
    set no_row [regsub -line {^<!-- figures: row [^\n]*\n(?:(?!<!-- figures: end -->)[^\n]*\n)*<!-- figures: end -->\n} $text ""]
    lappend out [expr {$no_row ne $text}] {*}[::wsd::readme::figures --check [::wsd::readme::readme_copy no_row $no_row]]
    set i [string last "<!-- figures: end -->" $text]
    set no_end [string replace $text $i [expr {$i + 20}] ""]
    lappend out {*}[::wsd::readme::figures --check [::wsd::readme::readme_copy no_end $no_end]]
    set other [regsub {<!-- figures: row } $text {<!-- figures: rows }]
    lappend out {*}[::wsd::readme::figures --check [::wsd::readme::readme_copy other $other]]
    # --write cannot place a missing block either
    lappend out {*}[::wsd::readme::figures --write [::wsd::readme::readme_copy no_row_write $no_row]]
    lappend out [expr {[::wsd::readme::slurp [file join $::wsd::readme::dir no_row_write README.md]] eq $no_row}]
    join [lmap o $out { regsub -all {/\S*/build/tests/readme/} $o {} }] \n
} -result {1
1
readme_figures: FAIL: no_row/README.md: no block row (a line "<!-- figures: row ..." and "<!-- figures: end -->")
1
readme_figures: FAIL: no_end/README.md: block row has no end line (<!-- figures: end -->)
1
readme_figures: FAIL: other/README.md line *: block "rows" is none of scl, row
1
readme_figures: FAIL: no_row_write/README.md: no block row (a line "<!-- figures: row ..." and "<!-- figures: end -->")
1} -match glob

test readme-4.7 {bad arguments exit 2; a missing README exits 1 naming it} -body {
    set out {}
    foreach args [list {} {--check} {--frobnicate README.md} [list --check $::wsd::readme::readme --write $::wsd::readme::readme] [list --check $::wsd::readme::readme --root]] {
        lappend out [lindex [::wsd::readme::figures {*}$args] 0]
    }
    lappend out {*}[::wsd::readme::figures --check [file join $::wsd::readme::dir none README.md]]
    regsub -all {/\S*/build/tests/readme/} $out {}
} -result {2 2 2 2 2 1 {readme_figures: FAIL: none/README.md: missing or unreadable}}

if {![info exists ::wsd::in_runner]} {cleanupTests}
