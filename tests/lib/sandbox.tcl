# Helpers for tests that run the flow on a copy of the project, optionally
# with a planted fault (a patch) applied to the copy, never to the product.
namespace eval ::wsd::sandbox {}

# A fresh copy of the project's sources in build/tests/NAME; returns its path.
proc ::wsd::sandbox::copy {name} {
    set dir [file join $::wsd::root build tests $name]
    file delete -force $dir
    file mkdir $dir
    foreach item {Makefile cells config flow lib} {
        file copy [file join $::wsd::root $item] [file join $dir $item]
    }
    return $dir
}

# Apply a planted-fault patch (paths a/... b/...) to the copy DIR.
proc ::wsd::sandbox::patch {dir patchfile} {
    set first [exec head -3 $patchfile]
    if {![string match -nocase "*deliberate test bug*" $first]} {
        error "$patchfile: a planted fault must say 'deliberate test bug' in its first lines"
    }
    exec patch -p1 -s -d $dir -i $patchfile
}

# Run make TARGET in DIR with extra VAR=value arguments; returns {rc output}.
proc ::wsd::sandbox::make {dir target args} {
    set rc [catch {exec make -C $dir --no-print-directory $target {*}$args 2>@1} out]
    if {$rc} {
        set code [lindex $::errorCode 0]
        # a child that exited non-zero is the expected "fail"; anything else
        # (make missing, killed) is reported as rc 99 so no test mistakes it
        set rc [expr {$code eq "CHILDSTATUS" ? [lindex $::errorCode 2] : 99}]
    }
    return [list $rc $out]
}

# A PATH on which TOOL cannot be found: every PATH folder that holds TOOL is
# replaced by a folder of links to all its other entries.
proc ::wsd::sandbox::path_without {tool} {
    set farm_root [file join $::wsd::root build tests path_without $tool]
    file delete -force $farm_root
    set dirs {}
    set i 0
    foreach d [split $::env(PATH) :] {
        if {$d eq "" || ![file isdirectory $d]} continue
        if {![file exists [file join $d $tool]]} { lappend dirs $d; continue }
        set farm [file join $farm_root [incr i]]
        file mkdir $farm
        foreach f [glob -nocomplain -directory $d *] {
            if {[file tail $f] ne $tool} { file link -symbolic [file join $farm [file tail $f]] $f }
        }
        lappend dirs $farm
    }
    return [join $dirs :]
}
