# a file in the scratch folder of the test file, or at a whole path, with
# the text as given
proc write {name text} {
    set path [file join $::scratch $name]
    set channel [open $path wb]
    puts -nonewline $channel $text
    close $channel
    return $path
}
