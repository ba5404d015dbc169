# ==============================================================================
# design.tcl  reader of design.toml for the layout scripts
# ==============================================================================

# design.toml holds only tables of plain numbers, strings and lists of numbers
# under plain or dotted section names, so a line reader serves; anything else
# in it is an error rather than a silent default. Magic exits with status 0
# after a script error, so an error here exits with status 1 itself.
proc design_error {message} {
    puts stderr "design.toml: $message"
    exit 1
}

proc read_design {path} {
    if {[catch {open $path r} file]} { design_error "cannot open $path" }
    set design [dict create]
    set section ""
    foreach line [split [read $file] "\n"] {
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        if {[regexp {^\[([A-Za-z0-9_.]+)\]$} $line -> section]} continue
        if {![regexp {^([A-Za-z0-9_]+)\s*=\s*(.+)$} $line -> key value]} {
            close $file
            design_error "cannot read line '$line'"
        }
        set value [string trim $value "\""]
        if {$section ne ""} { set key "$section.$key" }
        dict set design $key $value
    }
    close $file
    return $design
}

proc design_value {design key} {
    if {![dict exists $design $key]} { design_error "no value for $key" }
    return [dict get $design $key]
}
