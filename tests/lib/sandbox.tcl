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

# ---- the one full build of a test run
# `make all` on a clean copy of the project (build/tests/signoff): every
# cell built from source once per run (whetstone-div specification, §8).
# tests/signoff.test checks it; a test that needs built cells copies it
# (copy_built), so that its make reruns only what its own change touches.
# The runner (tests/all.tcl) makes it before it starts the test files and
# names the file that holds its result in WSD_SHARED_BUILD; a test file
# run on its own makes it the first time it asks.

# The number of cores this process may use (nproc follows the CPU affinity
# a CI job is held to); 2 when nproc cannot say.
proc ::wsd::sandbox::cores {} {
    if {[catch {exec nproc} n] || ![string is integer -strict $n] || $n < 1} { return 2 }
    return $n
}

# Makes the shared build: {dir rc output}.
proc ::wsd::sandbox::make_shared_build {} {
    set dir [copy signoff]
    lassign [make $dir all -j[cores]] rc out
    return [list $dir $rc $out]
}

# The shared build of this run: {dir rc output}.
proc ::wsd::sandbox::built {} {
    variable shared
    if {[info exists shared]} { return $shared }
    if {[info exists ::env(WSD_SHARED_BUILD)]} {
        set f $::env(WSD_SHARED_BUILD)
        if {[catch {open $f r} chan]} { error "the runner's shared build result $f cannot be read: $chan" }
        set text [read $chan]
        close $chan
        if {[catch {llength $text} n] || $n != 3} { error "the runner's shared build result $f is garbled" }
        set shared $text
    } else {
        set shared [make_shared_build]
        # Its result for the processes this one starts (jobs of a generated
        # Makefile), so that they copy this build instead of making another.
        set f [file join $::wsd::root build tests shared_build.tcl]
        set chan [open $f w]; puts -nonewline $chan $shared; close $chan
        set ::env(WSD_SHARED_BUILD) $f
    }
    return $shared
}

# A copy of the shared build, sources and build folders with their times
# kept (cp -a: make sees every step up to date), in build/tests/NAME;
# returns its path. An error when the shared build failed: a test that
# needs it fails, it is never skipped.
proc ::wsd::sandbox::copy_built {name} {
    lassign [built] src rc out
    if {$rc != 0} {
        error "the shared build (make all in $src) exited $rc; tests/signoff.test shows where:\n[join [lrange [split $out \n] end-10 end] \n]"
    }
    set dir [file join $::wsd::root build tests $name]
    file delete -force $dir
    file mkdir [file dirname $dir]
    exec cp -a $src $dir
    return $dir
}

# A PATH on which TOOL cannot be found: every PATH folder that holds TOOL is
# replaced by a folder of links to all its other entries (one folder per
# process: test files run side by side).
proc ::wsd::sandbox::path_without {tool} {
    set farm_root [file join $::wsd::root build tests path_without [pid] $tool]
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
