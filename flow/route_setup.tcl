# ----------------------------------------------------------------------------
# route_setup.tcl : pin access and port diodes before global routing
# ----------------------------------------------------------------------------

# ============================================================================
# Pin access
# ============================================================================

# The stock global route stage calls pin_access with no way to pass its
# access-point count. The default search for several points a pin took ten
# times as long on this block's cells, so the stage's call gets one point,
# as the detailed router's own pin access does through DETAILED_ROUTE_ARGS.
if { [info procs ::stock_pin_access] == "" } {
    rename ::pin_access ::stock_pin_access
    proc ::pin_access { args } {
        ::stock_pin_access -min_access_points 1 {*}$args
    }
}

# ============================================================================
# Antenna diodes on the input ports
# ============================================================================

# An input port's net has no driver diffusion, so these nets break the
# antenna rule most often, and the detailed router's wires on them ran up to
# twice the global router's ratio. A violation found after detailed routing
# costs a second pass of the whole router, so every input gets a diode beside
# its pin before routing. A gate that reaches the diode only through a higher
# layer is not covered, so the stock repair after routing stays in place.
namespace eval port_diodes {
    variable block [ord::get_db_block]
    variable master [[ord::get_db] findMaster sg13g2_antennanp]
    variable core [$block getCoreArea]
    variable count 0

    foreach port [$block getBTerms] {
        if {[$port getIoType] != "INPUT"} continue
        set net [$port getNet]
        set pin [$port getBBox]
        set x [expr {min(max([$pin xMin], [$core xMin]), [$core xMax] - [$master getWidth])}]
        set y [expr {min(max([$pin yMin], [$core yMin]), [$core yMax] - [$master getHeight])}]
        set diode [odb::dbInst_create $block $master port_diode_$count]
        $diode setLocation $x $y
        $diode setPlacementStatus PLACED
        [$diode findITerm A] connect $net
        incr count
    }
    global_connect
    detailed_placement
    check_placement -verbose
    puts "port_diodes: $count diodes beside the input ports"
}
