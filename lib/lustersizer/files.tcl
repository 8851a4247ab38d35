# files.tcl -- writes a set of views under one folder, all or none: every text goes to a
# temporary name in its own folder first, and only when all are written are they renamed.
# On an error the temporary files and any folder made for them are removed again. A path
# may start with "-" (every file command takes "--"); a folder where a view goes is an error.

namespace eval ::lustersizer::files {}

# views: {relative path -> text}. Returns the paths written, under dir.
proc ::lustersizer::files::write_all {dir views} {
    set suffix .tmp[pid]
    set temps {}
    set made {}
    set written {}
    set status [catch {
        dict for {rel text} $views {
            if {[file pathtype $rel] ne "relative" || ".." in [file split $rel]} {
                error "view path $rel is not inside the output folder"
            }
            set path [file join $dir $rel]
            if {[file isdirectory $path]} {
                error "$path is a folder, where the view $rel goes"
            }
            set made [concat [missing_folders [file dirname $path]] $made]
            file mkdir [file dirname $path]
            lappend temps $path$suffix
            set chan [open $path$suffix w]
            fconfigure $chan -translation lf -encoding utf-8
            puts -nonewline $chan $text
            close $chan
        }
        foreach temp $temps {
            set path [string range $temp 0 end-[string length $suffix]]
            file rename -force -- $temp $path
            lappend written $path
        }
    } message]
    if {$status} {
        foreach temp $temps {
            catch {file delete -force -- $temp}
        }
        foreach folder $made {
            catch {file delete -- $folder}
        }
        return -code error "cannot write into $dir: $message"
    }
    return $written
}

# The folders that mkdir of path would make, deepest first.
proc ::lustersizer::files::missing_folders {path} {
    set out {}
    while {![file exists $path] && $path ne [file dirname $path]} {
        lappend out $path
        set path [file dirname $path]
    }
    return $out
}
