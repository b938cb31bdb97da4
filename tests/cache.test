# ------------------------------------------------------------------------------
# cache.test    deck keys and cache entries
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib irpec]
package require irpec

# Scratch cache
# The cache folder is pointed into build/test for this file, so the real
# build/cache is never read or written here.
set cache_scratch [file join $root build test cache]
file delete -force $cache_scratch
file mkdir $cache_scratch
set cache_entries [file join $cache_scratch entries]
set cache_folder_body [info body irpec::cache::folder]
proc irpec::cache::folder {} [list return $cache_entries]

proc write_scratch {name text} {
    set stream [open [file join $::cache_scratch $name] w]
    puts -nonewline $stream $text
    close $stream
}

set cache_deck "* cache key deck\n.lib \"models.lib\" tt\n.include \"cell.inc\"\nxdut y a cell\n.end\n"
write_scratch models.lib "* models\n.lib tt\n.param corner=1\n.endl tt\n"
write_scratch cell.inc "* cell\n.subckt cell y a\nr1 y a 1k\n.ends\n"

# ------------------------------------------------------------------------------
# Keys
# ------------------------------------------------------------------------------
test cache-key-1.0 {the same deck and files give the same key} -body {
    expr {[irpec::cache::key $cache_deck $cache_scratch] eq [irpec::cache::key $cache_deck $cache_scratch]}
} -result 1

test cache-key-1.1 {a changed deck text changes the key} -body {
    set before [irpec::cache::key $cache_deck $cache_scratch]
    set after [irpec::cache::key [string map {"xdut y a cell" "xdut y b cell"} $cache_deck] $cache_scratch]
    expr {$before ne $after}
} -result 1

test cache-key-1.2 {a changed included file changes the key} -body {
    set before [irpec::cache::key $cache_deck $cache_scratch]
    write_scratch cell.inc "* cell\n.subckt cell y a\nr1 y a 2k\n.ends\n"
    set after [irpec::cache::key $cache_deck $cache_scratch]
    expr {$before ne $after}
} -cleanup {
    write_scratch cell.inc "* cell\n.subckt cell y a\nr1 y a 1k\n.ends\n"
} -result 1

test cache-key-1.3 {a changed model library changes the key} -body {
    set before [irpec::cache::key $cache_deck $cache_scratch]
    write_scratch models.lib "* models\n.lib tt\n.param corner=2\n.endl tt\n"
    set after [irpec::cache::key $cache_deck $cache_scratch]
    expr {$before ne $after}
} -cleanup {
    write_scratch models.lib "* models\n.lib tt\n.param corner=1\n.endl tt\n"
} -result 1

test cache-key-1.4 {a changed extra file changes the key} -body {
    write_scratch init.txt "set num_threads=1\n"
    set before [irpec::cache::key $cache_deck $cache_scratch [list [file join $cache_scratch init.txt]]]
    write_scratch init.txt "set num_threads=2\n"
    set after [irpec::cache::key $cache_deck $cache_scratch [list [file join $cache_scratch init.txt]]]
    expr {$before ne $after}
} -result 1

test cache-key-1.5 {a deck that includes a missing file is refused} -body {
    irpec::cache::key [string map {cell.inc missing.inc} $cache_deck] $cache_scratch
} -returnCodes error -match glob -result "cache: deck includes */missing.inc, which cannot be read"

# ------------------------------------------------------------------------------
# Entries
# ------------------------------------------------------------------------------
test cache-entry-1.0 {a finished write is read back and leaves no partial file} -body {
    set key [irpec::cache::key $cache_deck $cache_scratch]
    irpec::cache::put $key "s0_i0_j0 in1 2.5e-11"
    list [irpec::cache::get $key] [glob -nocomplain -tails -directory $cache_entries *.partial]
} -cleanup {
    file delete -force $cache_entries
} -result {{s0_i0_j0 in1 2.5e-11} {}}

test cache-entry-1.1 {an interrupted write leaves no entry} -body {
    set key [irpec::cache::key $cache_deck $cache_scratch]
    file mkdir $cache_entries
    set stream [open [file join $cache_entries $key.meas.4242.partial] w]
    puts -nonewline $stream "s0_i0_j0 in1 2.5e-11\ns0_i0_j0 mi"
    close $stream
    irpec::cache::get $key
} -cleanup {
    file delete -force $cache_entries
} -result {}

proc irpec::cache::folder {} $cache_folder_body
file delete -force $cache_scratch
cleanupTests
