yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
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
write_json $out_dir/benga_ctrl.json
