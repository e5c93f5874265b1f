# Tests of the Makefile's sign-off target

set suite make
source [file join [file dirname [file normalize [info script]]] harness.tcl]

# A copy of the Makefile in a scratch folder, with the given files in signoff/
proc signoff_target {name configs} {
    global root work
    set folder [file join $work $name]
    file mkdir [file join $folder signoff]
    file copy -force [file join $root Makefile] $folder
    foreach config $configs {
        write_text [file join $name signoff $config] "name = \"x\"\n"
    }
    write_text [file join $name signoff pending] ""
    set status [catch {exec make -s -C $folder signoff SIGNOFF=echo JOBS=1 2>@1} output]
    return [list $status $output]
}

test make-1.1 {an empty signoff/ fails} -body {
    lassign [signoff_target empty {}] status output
    list $status [string match "*no configuration*" $output]
} -result {1 1}

test make-1.2 {a limits file alone is no configuration} -body {
    lassign [signoff_target limits_only {rolna.limits.toml}] status output
    list $status [string match "*no configuration*" $output]
} -result {1 1}

test make-1.3 {each configuration is run, limits files are not} -body {
    lassign [signoff_target two {a.toml a.limits.toml b.toml}] status output
    list $status [regexp -all -line {^run signoff/[ab]\.toml -j 1$} $output] \
        [string match "*limits*" $output]
} -result {0 2 0}

cleanupTests
