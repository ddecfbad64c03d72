yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set kit_spice $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
set out_dir build/ctrl
set allowed_cells {sg13g2_inv_1 sg13g2_buf_1 sg13g2_nand2_1 sg13g2_and2_1 sg13g2_nor2_1}

# CELL SET
set handle [open $liberty r]
set liberty_text [read $handle]
close $handle
set dont_use {}
foreach {match name} [regexp -all -inline -line {^\s*cell\s*\(\s*"?(\w+)"?\s*\)} $liberty_text] {
  if {[lsearch -exact $allowed_cells $name] < 0} {
    lappend dont_use -dont_use $name
  }
}
if {[llength $dont_use] == 0} {
  error "no cells read from $liberty"
}

# READ
read_liberty -lib $liberty
read_slang rtl/benga_ctrl.sv --top benga_ctrl
hierarchy -check -top benga_ctrl

# SYNTHESIS
synth -flatten -top benga_ctrl
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# An output that abc merges with another net comes back as a plain wire, so a
# buffer is placed on it to keep every port driven by a cell of its own.
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

# CHECKS
check -assert
set other_cells {t:*}
foreach cell $allowed_cells {
  lappend other_cells t:$cell %d
}
select -assert-none {*}$other_cells
stat -liberty $liberty

# OUTPUT
write_verilog -noattr $out_dir/benga_ctrl.v

# SPICE CELLS
# The Liberty cells have neither supply pins nor the SPICE pin order, and
# write_spice takes both from the cell modules, so each cell is declared again
# with the pins of its kit subcircuit and the directions of its Liberty cell.
set handle [open $kit_spice r]
set kit_text [regsub -all {\n\+} [read $handle] " "]
close $handle
set stubs {}
foreach cell $allowed_cells {
  if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $kit_text -> pins]} {
    error "no subcircuit $cell in $kit_spice"
  }
  set directions [dict create VDD input VSS input]
  foreach type {i o} direction {input output} {
    foreach pin [tee -q -s result.string select -list =$cell/$type:*] {
      dict set directions [file tail $pin] $direction
    }
  }
  set declarations {}
  foreach pin $pins {
    if {![dict exists $directions $pin]} {
      error "pin $pin of $cell is neither a supply nor a pin of its Liberty cell"
    }
    lappend declarations "[dict get $directions $pin] $pin;"
  }
  append stubs "module $cell ([join $pins {, }]);\n  [join $declarations { }]\nendmodule\n"
}
set handle [open $out_dir/benga_ctrl_cells.v w]
puts -nonewline $handle $stubs
close $handle
read_verilog -lib -overwrite $out_dir/benga_ctrl_cells.v

# SUPPLY PORTS
# New ports go last, so every port is renamed, stripped and added again after
# vdd and vss, and opt_clean merges the old wires into the new ports. Tcl's own
# cd and rename hide the Yosys commands of those names.
set ports {}
foreach line [split [string trim [tee -q -s result.string portlist benga_ctrl]] \n] {
  if {[regexp {^(input|output) \[0:0\] (\w+)$} $line -> direction name]} {
    lappend ports $direction $name
  } elseif {$line ne "module benga_ctrl"} {
    error "port line not handled: $line"
  }
}
yosys cd benga_ctrl
foreach {direction name} $ports {
  yosys rename $name ${name}_core
  delete -port ${name}_core
}
add -input vdd 1
add -input vss 1
foreach {direction name} $ports {
  add -$direction $name 1
  if {$direction eq "input"} {
    connect -set ${name}_core $name
  } else {
    connect -set $name ${name}_core
  }
}
foreach cell [tee -q -s result.string select -list c:*] {
  set cell [regsub {^[^/]*/} $cell {}]
  connect -port $cell VDD vdd
  connect -port $cell VSS vss
}
yosys cd ..
opt_clean -purge

# SPICE
# Without the top attribute write_spice wraps benga_ctrl in a .SUBCKT.
setattr -mod -unset top benga_ctrl
write_spice -pos vdd -neg vss $out_dir/benga_ctrl.spice

# An unconnected cell pin comes out as an _NC net and an alias between two
# ports as a V source, and neither may reach the analog benches. The file is
# deleted first so that make does not take it for a finished target.
set handle [open $out_dir/benga_ctrl.spice r]
set spice_text [read $handle]
close $handle
if {[regexp -line {^.*_NC\d.*$|^V.*$} $spice_text line]} {
  file delete $out_dir/benga_ctrl.spice
  error "unexpected line in $out_dir/benga_ctrl.spice: $line"
}
