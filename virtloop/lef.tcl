# read the layout with its PCells as drawn
gds readonly true
gds read $env(LEF_GDS)
load $env(LEF_CELL)
select top cell

# number the ports in the subcircuit's order
set index 0
foreach {name class use} $env(LEF_PINS) {
    incr index
    # Ask for the port's name, because port prints a missing name and goes on without an error.
    if {[port $name name] ne $name} {
        puts stderr "lef.tcl: $env(LEF_GDS) has no port $name in cell $env(LEF_CELL)"
        exit 1
    }
    port $name index $index
    port $name class $class
    port $name use $use
}

# Write every other shape as an obstruction, because a router must not reach the inner wires.
lef write $env(LEF_OUT) -hide
quit -noprompt
