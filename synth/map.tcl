proc fail {message} {
    puts stderr "check-map: FAIL: $message"
    exit 1
}

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "environment variable $name is not set"
    }
    return $::env($name)
}

# SETTINGS
set design [setting MAP_DESIGN]
set top [setting MAP_TOP]
set library [setting MAP_LIB]
set tied_library [setting MAP_TIED_LIB]
set techmap_file [setting MAP_TECHMAP]
set kit_library [setting MAP_KIT_LIB]
set netlist [setting MAP_NETLIST]
foreach path [list $design $library $tied_library $techmap_file $kit_library] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}
file mkdir [file dirname $netlist]

# MAPPING
yosys read_verilog $design
yosys synth -top $top -flatten
# ABC's default mapper (&nf) ended on a segmentation fault with the CI sample's cells alone, and the
# delay mapper (map) stops on a cell whose sense disagrees with its function before the proof can
# name it, so the area mapper serves every library
yosys abc -liberty $tied_library -script {+strash;dch;amap}
yosys opt_clean
yosys techmap -map $techmap_file
yosys opt_clean
puts [yosys tee -q -s result.string stat -liberty $library]
yosys write_verilog -noattr $netlist

# CELLS OF OUR LIBRARY ONLY
yosys read_liberty -lib $library
yosys select -set ours =A:blackbox
set foreign [yosys tee -q -s result.string dump $top/t:* $top/t:@ours %d]
set types [regexp -all -inline -line {^\s*cell (\S+) } $foreign]
if {[llength $types] > 0} {
    set counts [dict create]
    foreach {line type} $types {
        dict incr counts [string trimleft $type "\\"]
    }
    set listed {}
    dict for {type count} $counts {
        if {[string match {$*} $type]} {
            set kind "Yosys gate"
        } elseif {[string match {*__tie_*} $type]} {
            set kind "tie variant"
        } else {
            set kind "not in the library"
        }
        lappend listed "$count $type ($kind)"
    }
    fail "$netlist holds cells that are not cells of $library: [join $listed {, }]"
}

# EQUIVALENCE UNDER THE KIT FUNCTIONS
puts "check-map: proving $netlist equal to $design with the cell functions of $kit_library"
yosys design -reset
yosys read_verilog $design
yosys proc
yosys rename $top gold
yosys read_liberty -ignore_miss_func -ignore_miss_dir -ignore_miss_data_latch -ignore_buses $kit_library
yosys read_verilog $netlist
yosys rename $top gate
yosys miter -equiv -flatten -make_assert gold gate miter
yosys hierarchy -top miter
yosys sat -verify -prove-asserts -show-ports miter
puts "check-map: PASS"
