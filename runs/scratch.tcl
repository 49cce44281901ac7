# ============================================================================
# scratch.tcl    scratch copies and runs for the study scripts in runs/
# ============================================================================

namespace eval scratch {}

proc scratch::fail {message} {
    puts stderr "[file rootname [file tail $::argv0]]: error: $message"
    exit 1
}

# The tracked files of a commit in FOLDER/main, with ../shared beside it
# for signoff's lock; returns {MAIN REVISION}
proc scratch::copy {root commit folder} {
    set main [file join $folder main]
    file delete -force $main
    file mkdir $main
    if {[catch {exec git -C $root rev-parse --short $commit} revision]} {
        fail "no commit $commit in $root: $revision"
    }
    if {[catch {exec git -C $root archive --format=tar $revision | tar -x -C $main} message]} {
        fail "cannot copy $revision of $root: $message"
    }
    set shared [file join [file dirname $root] shared]
    set link [file join $folder shared]
    file delete -force $link
    if {[file isdirectory $shared]} {
        file link -symbolic $link $shared
    }
    return [list $main $revision]
}

# The settings and the arguments left over of a study script; exits 2 with
# the usage on a bad option or when COUNT arguments are not left over
proc scratch::options {arguments options usage count} {
    if {[catch {::cmdline::getoptions arguments $options} settings]} {
        puts stderr $settings
        puts stderr $usage
        exit 2
    }
    if {[llength $arguments] != $count} {
        puts stderr $usage
        exit 2
    }
    list $settings $arguments
}

proc scratch::in_folder {folder script} {
    set here [pwd]
    cd $folder
    set code [catch {uplevel 1 $script} result options]
    cd $here
    return -options $options $result
}

# Runs a command in a folder with its output in a log; returns
# {STATUS OUTPUT SECONDS}
proc scratch::command {folder command log} {
    set start [clock milliseconds]
    set outcome [in_folder $folder {
        if {[catch {open |[concat $command [list 2>@1]] r} channel]} {
            fail "cannot start [lindex $command 0]: $channel"
        }
        set text [read $channel]
        set status 0
        if {[catch {close $channel} message options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                fail "[join $command { }]: $message"
            }
            set status [lindex $code 2]
        }
        list $status $text
    }]
    file mkdir [file dirname $log]
    set channel [open $log w]
    puts -nonewline $channel "[join $command { }]\n[lindex $outcome 1]"
    close $channel
    list {*}$outcome [expr {([clock milliseconds] - $start) / 1000.0}]
}

# A run that must succeed; returns its seconds
proc scratch::run {folder command log} {
    lassign [command $folder $command $log] status text seconds
    if {$status != 0} {
        fail "[join $command { }] exited $status, see $log"
    }
    return $seconds
}
