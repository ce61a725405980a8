lassign $argv verilog_path kit_path spice_path

proc fail {message} {
    puts stderr "spice.tcl: $message"
    exit 1
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# KIT PIN ORDERS
set kit [string map {"\n+" " "} [read_text $kit_path]]
foreach line [split $kit "\n"] {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
        set pin_order($cell) [regexp -all -inline {\S+} $pins]
    }
}

# NET NAMES
# Port bits keep the index as a suffix (code0), as in the co-simulated controller's subcircuit.
# Other bits and escaped names get underscores.
proc node {net} {
    global node_of_net net_of_node
    set net [string trim $net]
    if {[info exists node_of_net($net)]} {
        return $node_of_net($net)
    }
    if {![regexp {^\\?([A-Za-z_][A-Za-z0-9_$]*)(\[([0-9]+)\])?$} $net -> base -> bit]} {
        fail "cannot place the net '$net'"
    }
    set name [string map {$ _} $base]
    if {$bit ne ""} {
        set name [expr {[info exists ::port_width($base)] ? "$name$bit" : "${name}_$bit"}]
    }
    set name [string tolower $name]
    if {[info exists net_of_node($name)] || $name in {vddd vssd}} {
        fail "the net '$net' would share the node $name"
    }
    set node_of_net($net) $name
    set net_of_node($name) $net
    return $name
}

# MODULE
set text [read_text $verilog_path]
regsub -all {/\*.*?\*/} $text {} text
regsub -all {//[^\n]*} $text {} text
set statements [split $text ";"]

set module ""
set port_names {}
set ports {}
set instances {}
foreach statement $statements {
    set statement [string trim [regsub -all {\s+} $statement " "]]
    if {$statement eq "" || $statement eq "endmodule"} {
        continue
    }
    if {[regexp {^module (\S+) ?\((.*)\)$} $statement -> module names]} {
        set port_names [regexp -all -inline {[^ ,]+} $names]
    } elseif {[regexp {^(input|output) (\[([0-9]+):([0-9]+)\] )?(\S+)$} $statement -> - - msb lsb name]} {
        set port_bits($name) [list $name]
        if {$msb ne ""} {
            set port_width($name) [expr {abs($msb - $lsb) + 1}]
            set port_bits($name) {}
            for {set index [expr {min($msb, $lsb)}]} {$index <= max($msb, $lsb)} {incr index} {
                lappend port_bits($name) "$name\[$index\]"
            }
        }
    } elseif {[regexp {^wire } $statement]} {
        continue
    } elseif {[regexp {^(\S+) (\S+) \((.*)\)$} $statement -> cell instance connections]} {
        lappend instances [list $cell $instance $connections]
    } else {
        fail "cannot place the statement '$statement'"
    }
}
if {$module eq ""} {
    fail "no module in $verilog_path"
}
foreach name $port_names {
    if {![info exists port_bits($name)]} {
        fail "the port $name has no direction"
    }
    foreach bit $port_bits($name) {
        lappend ports [node $bit]
    }
}

# CELLS
set lines [list "* $module from [file tail $verilog_path], on the kit's standard cells" \
               ".subckt $module vddd vssd [join $ports]"]
foreach entry $instances {
    lassign $entry cell instance connections
    if {![info exists pin_order($cell)]} {
        fail "$instance: the kit has no subcircuit $cell"
    }
    array unset pin_net
    set pattern {\.(\w+) ?\(([^()]*)\)}
    if {[string trim [regsub -all $pattern $connections ""] ", "] ne ""} {
        fail "$instance: cannot place the connections '$connections'"
    }
    foreach {- pin net} [regexp -all -inline $pattern $connections] {
        if {[string trim $net] eq ""} {
            fail "$instance: the pin $pin is not connected"
        }
        set pin_net($pin) $net
    }
    set nodes {}
    foreach pin $pin_order($cell) {
        switch -- $pin {
            VDD {lappend nodes vddd}
            VSS {lappend nodes vssd}
            default {
                if {![info exists pin_net($pin)]} {
                    fail "$instance: the pin $pin of $cell is not connected"
                }
                lappend nodes [node $pin_net($pin)]
                unset pin_net($pin)
            }
        }
    }
    if {[array size pin_net]} {
        fail "$instance: $cell has no pin [join [array names pin_net] {, }]"
    }
    set name x[string tolower [regsub -all {[^A-Za-z0-9_]} [string trimleft $instance "\\"] _]]
    if {[info exists placed($name)]} {
        fail "$instance: the name $name is taken"
    }
    set placed($name) 1
    lappend lines "$name [join $nodes] $cell"
}
lappend lines ".ends $module"

set channel [open $spice_path w]
puts $channel [join $lines "\n"]
close $channel
