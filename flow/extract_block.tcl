crashbackups stop
if {[catch {
    foreach name {EXTRACT_GDS EXTRACT_TOP EXTRACT_OUT} {
        if {![info exists ::env($name)]} { error "$name is not set" }
    }
    if {![file isfile $::env(EXTRACT_GDS)]} { error "$::env(EXTRACT_GDS): no such GDS" }
    drc off
    gds read $::env(EXTRACT_GDS)
    if {[cellname list exists $::env(EXTRACT_TOP)] eq 0} { error "no cell $::env(EXTRACT_TOP) in the GDS" }
    load $::env(EXTRACT_TOP)
    select top cell
    expand
    # Magic's default extract options stay on; turning them off drops its capacitance adjustments.
    extract all
    ext2spice hierarchy off
    ext2spice format ngspice
    ext2spice cthresh 0                 ;# every capacitance; extresist is not run, so no resistance
    ext2spice -o $::env(EXTRACT_OUT)
} problem]} {
    puts "extract_block: $problem"
    exit 1
}
puts "extract_block: wrote $::env(EXTRACT_OUT)"
quit -noprompt
