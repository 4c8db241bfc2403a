# Small helpers

namespace eval ::ervolt::util {}

proc ::ervolt::util::read_file {path} {
    if {![file readable $path]} {
        error "ervolt: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Write through a temporary file so that make never sees half a target.
proc ::ervolt::util::write_file {path text} {
    file mkdir [file dirname $path]
    set temporary $path.partial
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

# A finite decimal number; string is double also takes nan and inf.
proc ::ervolt::util::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

proc ::ervolt::util::progress {message} {
    puts "ervolt: $message"
    flush stdout
}

# Write a whole number with a comma between thousands, as the reports do.
proc ::ervolt::util::thousands {count} {
    set text [string reverse $count]
    return [string reverse [string trimright [regsub -all {(\d{3})} $text {\1,}] ,]]
}

proc ::ervolt::util::build_dir {args} {
    return [file join $::ervolt::root build {*}$args]
}

proc ::ervolt::util::median {values} {
    set count [llength $values]
    if {$count == 0} {
        error "ervolt: median of an empty list"
    }
    set sorted [lsort -real $values]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# Write a file only when its text changes, so that make reruns nothing that
# depends on it otherwise. Returns 1 when it wrote.
proc ::ervolt::util::write_if_changed {path text} {
    if {[file exists $path] && [read_file $path] eq $text} {
        return 0
    }
    write_file $path $text
    return 1
}

# Read a dictionary file whose lines starting with # are comments, failing on
# a missing or garbled file or on a missing key.
proc ::ervolt::util::read_dict {path keys what} {
    set lines [lsearch -all -inline -not -regexp [split [read_file $path] \n] {^\s*#}]
    set data [join $lines \n]
    if {[catch {dict size $data}]} {
        error "ervolt: $path is not $what"
    }
    foreach key $keys {
        if {![dict exists $data $key]} {
            error "ervolt: $path is not $what (no $key)"
        }
    }
    return $data
}
