# Splice the sign-off table into the README

proc fail {message} {
    puts stderr "splice_table: $message"
    exit 1
}

proc read_file {path} {
    if {[catch {set channel [open $path r]} message]} {
        fail "cannot read $path"
    }
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

if {[llength $argv] < 2} {
    fail "usage: tclsh splice_table.tcl README TABLE ?TABLE ...?"
}
set readme [lindex $argv 0]
set begin "<!-- results begin -->"
set end "<!-- results end -->"

# Take each table as signoff wrote it
set tables {}
foreach path [lrange $argv 1 end] {
    set table [string trim [read_file $path]]
    if {$table eq ""} {
        fail "$path is empty"
    }
    puts "splice_table: reading $path"
    lappend tables "$table\n\nCopied unchanged from $path by scripts/splice_table.tcl."
}

# Replace what stands between the markers
set text [read_file $readme]
set first [string first $begin $text]
set last [string first $end $text]
if {$first < 0 || $last < 0 || $last < $first} {
    fail "$readme needs \"$begin\" before \"$end\""
}
if {[string first $begin $text [expr {$first + 1}]] >= 0 || [string first $end $text [expr {$last + 1}]] >= 0} {
    fail "$readme holds a marker twice"
}
set head [string range $text 0 [expr {$first + [string length $begin] - 1}]]
set tail [string range $text $last end]
set channel [open $readme w]
fconfigure $channel -encoding utf-8
puts -nonewline $channel "$head\n\n[join $tables \n\n]\n\n$tail"
close $channel
puts "splice_table: wrote $readme"
