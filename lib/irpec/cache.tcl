# ------------------------------------------------------------------------------
# cache.tcl    measurement cache keyed by deck
# ------------------------------------------------------------------------------
namespace eval irpec::cache {}

proc irpec::cache::folder {} {
    file join $irpec::root build cache
}

proc irpec::cache::hash {text} {
    lindex [exec sha256sum << $text] 0
}

# Files named by .lib and .include, followed into the files they name
proc irpec::cache::includes {text folder {seen {}}} {
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*\.(lib|include|inc)\s+"?([^"\s]+)"?} $line -> kind name]} {
            continue
        }
        if {[string tolower $kind] eq "lib" && [llength [regexp -all -inline {\S+} $line]] < 3} {
            continue
        }
        set path [file normalize [file join $folder $name]]
        if {$path in $seen} {
            continue
        }
        if {![file readable $path]} {
            error "cache: deck includes $path, which cannot be read"
        }
        lappend seen $path
        set seen [includes [irpec::read_file $path] [file dirname $path] $seen]
    }
    return $seen
}

# SHA-256 of the deck text followed by the SHA-256 of every included file
proc irpec::cache::key {deck folder {extra {}}} {
    set files [concat [includes $deck $folder] $extra]
    set sums [hash $deck]
    if {[llength $files]} {
        foreach {sum path} [exec sha256sum {*}$files] {
            append sums $sum
        }
    }
    hash $sums
}

proc irpec::cache::get {key {extension meas}} {
    set path [file join [folder] $key.$extension]
    if {![file exists $path]} {
        return ""
    }
    irpec::read_file $path
}

proc irpec::cache::put {key text {extension meas}} {
    file mkdir [folder]
    irpec::write_file [file join [folder] $key.$extension] $text
}
