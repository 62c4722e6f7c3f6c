# Pushing of the stand-in ring with an ideal BIAS_P current at every push point (doc/sizing.rst)

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root design ringosc sizing.tcl]

namespace eval ring_push {}

proc ring_push::write_include {path params spec} {
    if {![file isfile $params]} {
        sizing::fail "$params: no such file"
    }
    set sizes [interp create -safe]
    if {[catch {$sizes eval [sizing::slurp $params]} message]} {
        interp delete $sizes
        sizing::fail "$params: $message"
    }
    foreach key {unit(ring_pmos) unit(ring_nmos) unit(pmos_long) ring5(fingers) hdr_mirror(reference) hdr_mirror(header)} {
        if {![$sizes eval [list info exists $key]]} {
            interp delete $sizes
            sizing::fail "$params: no $key"
        }
        dict set value $key [$sizes eval [list set $key]]
    }
    interp delete $sizes
    set ring_pmos [dict get $value unit(ring_pmos)]
    set ring_nmos [dict get $value unit(ring_nmos)]
    set header_unit [dict get $value unit(pmos_long)]
    set fingers [dict get $header_unit fingers]
    set supplies {}
    set temperatures {}
    foreach point [dict get $spec push_points] {
        lassign $point process celsius supply
        lappend temperatures [sizing::name $celsius]
        lappend supplies [sizing::name $supply] [sizing::name [expr {$supply + $sizing::push_step}]]
    }
    set nominal [dict get $spec corners tt]
    set handle [open $path w]
    puts $handle "* Stand-in ring sizes from $params, written by checks/ring_push.tcl"
    puts $handle ".param fingers=[dict get $value ring5(fingers)] wp=[dict get $ring_pmos w] wn=[dict get $ring_nmos w]"
    puts $handle ".param header_w=[dict get $header_unit w] header_l=[dict get $header_unit l]\
        diode=[expr {[dict get $value hdr_mirror(reference)] * $fingers}]\
        header=[expr {[dict get $value hdr_mirror(header)] * $fingers}] bias=$sizing::bias_current"
    puts $handle ".control"
    puts $handle "set push_temperatures = ( [lsort -unique -real $temperatures] )"
    puts $handle "set push_supplies = ( [lsort -unique -real $supplies] )"
    puts $handle "set nominal_temperature = [sizing::name [dict get $nominal temp]]"
    puts $handle "set nominal_supply = [sizing::name [dict get $nominal vdd]]"
    puts $handle ".endc"
    close $handle
}

# Pushing in % per 100 mV from the frequencies before and after the step;
# a stopped ring at either end is a failure, never a division by zero
proc ring_push::pushing {before after} {
    if {$before <= 0 || $after <= 0} {
        return {}
    }
    return [expr {100 * abs($after / $before - 1) * $sizing::push_scale / $sizing::push_step}]
}

proc ring_push::check {runs spec} {
    set limit [expr {$sizing::header_push_share * [dict get $spec push_max]}]
    set failed 0
    set worst {}
    foreach point [dict get $spec push_points] {
        lassign $point process celsius supply
        set celsius [sizing::name $celsius]
        set stepped [sizing::name [expr {$supply + $sizing::push_step}]]
        set supply [sizing::name $supply]
        set before [sizing::figure $runs ring_push_$process.txt f_ghz_${process}_${celsius}_$supply]
        set after [sizing::figure $runs ring_push_$process.txt f_ghz_${process}_${celsius}_$stepped]
        set value [pushing $before $after]
        set where "$process, $celsius C, $supply V"
        if {$value eq ""} {
            puts [format "%-22s f %.4f and %.4f GHz   ring stopped   FAIL" $where $before $after]
            incr failed
            continue
        }
        set verdict [expr {$value > $limit ? "FAIL" : "pass"}]
        if {$value > $limit} {
            incr failed
        }
        if {$worst eq "" || $value > [lindex $worst 0]} {
            set worst [list $value $where]
        }
        puts [format "%-22s f %.4f and %.4f GHz   pushing %.2f%% per 100 mV   limit %s%%   %s" \
            $where $before $after $value $limit $verdict]
    }
    if {$worst ne ""} {
        puts [format "worst pushing %.2f%% per 100 mV at %s" {*}$worst]
    }
    puts "ring-push: [llength [dict get $spec push_points]] points, $failed failed"
    return $failed
}

proc ring_push::main {arguments} {
    global root
    set options [dict create \
        --limits [file join $root signoff texring.limits.toml] \
        --params [file join $root design ringosc params.tcl] \
        --include {} --runs {}]
    set options [sizing::options $options $arguments]
    set spec [sizing::specification [dict get $options --limits]]
    if {[dict get $options --include] ne ""} {
        write_include [dict get $options --include] [dict get $options --params] $spec
        return 0
    }
    if {[dict get $options --runs] eq ""} {
        sizing::fail "give --include FILE or --runs DIR"
    }
    return [expr {[check [dict get $options --runs] $spec] > 0}]
}

if {[catch {ring_push::main $argv} status options]} {
    if {[dict get $options -errorcode] eq "SIZING"} {
        puts stderr "ring-push: $status"
        exit 1
    }
    return -options $options $status
}
exit $status
